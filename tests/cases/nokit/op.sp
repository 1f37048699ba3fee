* tests/checks/nokit.py: a diode-connected sg13_lv_nmos at 1.2 V, operating point. It runs beside
* the kit's .spiceinit, which loads the OSDI models from $PDK_ROOT/$PDK: with PDK=nokit ngspice
* must fail (the planted case), with PDK=ihp-sg13g2 it must run.
.lib cornerMOSlv.lib mos_tt
V1 d 0 1.2
XM1 d d 0 0 sg13_lv_nmos w=1u l=0.13u
.op
.control
run
print -i(V1)
.endc
.end
