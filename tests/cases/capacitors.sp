* capacitors: plain and voltage-dependent capacitors on an ideal ramp
* ==============================================================================
* capacitors.sp    plain and voltage-dependent pin loads
* ==============================================================================

.param vdd=1.2 t0=1e-9 tr=1e-9 t1=4e-9 cplain=2e-15 clow=1e-15 chigh=3e-15

* ---- stimulus
VIN in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t1} {vdd} {t1+tr} 0)

* ---- plain capacitor
VPLAIN in plain 0
CPLAIN plain 0 {cplain}

* ---- clow below vdd/2, chigh above
VSTEP in step 0
CSTEP step 0 C='v(step) < vdd/2 ? clow : chigh'

.control
set wr_singlescale
set wr_vecnames
tran 1e-12 6e-9 0 2e-12
wrdata capacitors.dat v(in) i(vplain) i(vstep)
echo "deck complete"
.endc
.end
