* nodes of every npn13G2 group, saved for vce_measure.sp; .include inside a control block before tran
save v(xdut.xgm.cp) v(xdut.xgm.ep) v(xdut.xgm.cn) v(xdut.xgm.en)
+ v(xdut.xinta.xota.c1) v(xdut.xinta.xota.e1) v(xdut.xinta.xota.c2) v(xdut.xinta.xota.e2)
+ v(xdut.xintb.xota.c1) v(xdut.xintb.xota.e1) v(xdut.xintb.xota.c2) v(xdut.xintb.xota.e2)
+ v(xdut.xtha.xota.c1) v(xdut.xtha.xota.e1) v(xdut.xtha.xota.c2) v(xdut.xtha.xota.e2)
+ v(xdut.xthb.xota.c1) v(xdut.xthb.xota.e1) v(xdut.xthb.xota.c2) v(xdut.xthb.xota.e2)
+ v(xdut.xmux.fp) v(xdut.xmux.fn)
+ v(xdut.xmux.xcore.eap) v(xdut.xmux.xcore.ean) v(xdut.xmux.xcore.ebp) v(xdut.xmux.xcore.ebn)
+ v(xdut.xmux.xcore.xa) v(xdut.xmux.xcore.xb)
