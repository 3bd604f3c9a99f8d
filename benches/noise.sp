* noise: estimate of the output noise of the channel from .noise of its stages and kT/C of the switched capacitors
.include "$ROOT/spice/mux.sp"

.param dvdd=1.2

* Supplies and bias. VREF is an ideal 1.9 V (the bias cell's value) and every bias current a copy of IBIAS through
* a pmos mirror like the bias cell's own, IB_GM included: with the bandgap's self-biased loops in the deck no
* operating point was found at slow_cold, neither from zero nor from the end of a supply ramp, so the bias cell's
* own noise is not in this estimate and IB_GM does not follow its PTAT value at slow_cold and fast_hot.
vavdd avdd 0 {vdd}
vvref vref 0 1.9
ibias avdd ibias 20u
xmn0 ibias ibias 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xmn1 pd ibias 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xmp0 pd pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1
xmp_gm ib_gm pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1
xmp_ped ib_ped pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1
xmp_inta ib_inta pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1
xmp_tha ib_tha pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1
xmp_mux ib_mux pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1
xmp_bufp ib_bufp pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1
xmp_bufn ib_bufn pd avdd avdd sg13_hv_pmos w=8u l=2u ng=1 m=1

* gm into two virtual grounds, held by sources at VREF; the senses turn the short-circuit currents into volts
vterm term 0 1.7
vin term_n term dc 0 ac 1
rtermp inp term 25
rtermn inn term_n 25
xgm avdd 0 inp inn gp gn vref ib_gm gp gn ib_ped gm
vgp gp gp_vg 0
vgn gn gn_vg 0
egp gp_vg 0 vref 0 1
egn gn_vg 0 vref 0 1
hgp sense_p 0 vgp 1
hgn sense_n 0 vgn 1

* mux and buffers with their inputs held by the track-and-hold's output resistance
vha ha_cm 0 dc 1.9 ac 1
rhap hap ha_cm 50
rhan han ha_cm 50
rhbp hbp ha_cm 50
rhbn hbn ha_cm 50
vsela sela 0 {vdd}
vselb selb 0 0
xmux avdd 0 hap han hbp hbn sela selb muxp muxn vref ib_mux mux
xbufp avdd 0 muxp outp ib_bufp outp buffer
xbufn avdd 0 muxn outn ib_bufn outn buffer
cloadp outp 0 5p
cloadn outn 0 5p

* integrator ota in the second step of its reset: shorted, C_F from each output to the joined output plates
xota_int avdd 0 vin_n vin_p vin_p vin_n vref ib_inta vin_p vin_n int_f1 int_f2 ota
cfp vin_p fj 4p
cfn vin_n fj 4p
rfj fj vref 1g

* track-and-hold ota in auto-zero: shorted, C_H from each output to the integrator's output, an AC ground
* Its fold clamp is left out. The clamp is off here, with 0.35 to 0.4 V of Vsg, and adds no noise, and with it
* this operating point was not found.
xota_th avdd 0 vth_n vth_p vth_p vth_n vref ib_tha vth_p vth_n th_f1 th_f2 ota
chp vth_p vref 1p
chn vth_n vref 1p
* the shorted otas find no operating point at slow_cold without a starting guess
.nodeset v(vin_p)=1.8 v(vin_n)=1.8 v(vth_p)=1.8 v(vth_n)=1.8

.control
set num_threads=1
* From zero the first Newton step sends a device's temperature to NaN, and without a shunt the gmin and source
* stepping fail at tt and slow_cold; 1 Gohm from every node to ground lets the dynamic gmin stepping finish (its
* noise current, 4e-15 A/rtHz a node, is far below the gm's 1.7e-11 A/rtHz).
option rshunt=1e9
op

* gm: differential current density at 1 MHz, white over the 20 MHz that one window passes
noise v(sense_p,sense_n) vin lin 1 1e6 1e6
setplot noise1
let gm_density_a2hz = onoise_spectrum * onoise_spectrum
print gm_density_a2hz

* mux and buffers: output noise over their whole band
noise v(outp,outn) vha dec 20 1e3 3e9
let chain_vrms = onoise_total
print chain_vrms

* otas in unity feedback: what the opening of the reset and of the auto-zero freezes on C_F and C_H
noise v(vin_p,vin_n) vin dec 20 1e3 1e10
let ota_int_vrms = onoise_total
print ota_int_vrms
noise v(vth_p,vth_n) vin dec 20 1e3 1e10
let ota_th_vrms = onoise_total
print ota_th_vrms
.endc
.end
