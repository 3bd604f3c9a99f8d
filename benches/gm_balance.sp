* gm_balance: common-mode current of the gm against its loop's range, outputs held at the virtual ground

* supplies and bias
vavdd avdd 0 {vdd}
ibias avdd ibias 20u
xbias avdd 0 ibias vref ib_gm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib_ped bias

* photomultiplier termination at rest
vterm term 0 1.7
rtermp inp term 25
rtermn inn term 25

* Outputs held at VREF. The loop's own reference is moved 0.2 V either way,
* inside its linear range, for the loop's transconductance.
ehold held 0 vref 0 1
vop held outp dc 0
von held outn dc 0
eloop shifted 0 vref 0 1
voffset shifted loopref dc 0

xgm avdd 0 inp inn outp outn loopref ib_gm outp outn ib_ped gm

.control
set num_threads=1
op
alter voffset dc = 0.2
op
alter voffset dc = -0.2
op

* A branch current is positive into the gm. The balance is the common-mode
* current with the loop at its mid setting. The loop balances it at an
* offset of the output common mode from VREF, which must stay small against
* the loop's linear range of about +-0.7 V.
let mid_p = op1.vop#branch
let mid_n = op1.von#branch
let below = (op2.vop#branch + op2.von#branch)/2
let above = (op3.vop#branch + op3.von#branch)/2
let balance_ua = 1e6*(mid_p + mid_n)/2
let pedestal_ua = 1e6*(mid_n - mid_p)
let loop_ua_per_v = 1e6*(below - above)/0.4
let cm_error_mv = 1e3*balance_ua/loop_ua_per_v
print balance_ua pedestal_ua loop_ua_per_v cm_error_mv
.endc
.end
