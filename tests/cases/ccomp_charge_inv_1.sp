* ccomp_charge_inv_1: charge into the sg13g2_inv_1 output on a 10 mV trapezoid at tt
* ==============================================================================
* ccomp_charge_inv_1.sp    transient pin charge of the inverter output
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option klu

.param vdd=1.2 step=1e-2 t0=2e-10 tr=1e-10 t1=5e-10

* ---- driver low, pin swept across 0 V
VDD_low vdd_low 0 {vdd}
VSS_low vss_low 0 0
VIN_A_low a_low 0 {vdd}
Xlow pin_low a_low vdd_low vss_low sg13g2_inv_1
VPIN_low pin_low 0 pwl(0 {-step/2} {t0} {-step/2} {t0+tr} {step/2} {t1} {step/2} {t1+tr} {-step/2})

* ---- driver high, pin swept across VDD
VDD_high vdd_high 0 {vdd}
VSS_high vss_high 0 0
VIN_A_high a_high 0 0
Xhigh pin_high a_high vdd_high vss_high sg13g2_inv_1
VPIN_high pin_high 0 pwl(0 {vdd-step/2} {t0} {vdd-step/2} {t0+tr} {vdd+step/2} {t1} {vdd+step/2} {t1+tr} {vdd-step/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1e-12 8e-10 0 1e-12
wrdata ccomp_charge_inv_1.dat v(pin_low) i(vpin_low) v(pin_high) i(vpin_high)
echo "deck complete"
.endc
.end
