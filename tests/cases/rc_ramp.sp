* rc_ramp: ideal ramp into R then C
* ==============================================================================
* rc_ramp.sp    ramp through a resistor into a capacitor
* ==============================================================================

.param vdd=1.2 t0=1e-10 tr=2e-10 t1=2.5e-9 rval=1e3 cval=1e-13

* ---- stimulus and load
VIN in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t1} {vdd} {t1+tr} 0)
R1 in out {rval}
VSENSE out load 0
CLOAD load 0 {cval}

.control
set wr_singlescale
set wr_vecnames
tran 1e-13 5e-9 0 5e-13
wrdata rc_ramp.dat v(in) v(out) i(vsense)
echo "deck complete"
.endc
.end
