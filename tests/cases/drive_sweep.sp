* second simulation of the mid-swing drive: DC sweeps of the output of sg13g2_inv_1 at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option klu
VDD vdd 0 1.2
VSS vss 0 0
VIN_LOW a_low 0 1.2
VIN_HIGH a_high 0 0
XLOW y_low a_low vdd vss sg13g2_inv_1
XHIGH y_high a_high vdd vss sg13g2_inv_1
VOUT_LOW y_low 0 0
VOUT_HIGH y_high 0 0
.control
set num_threads=1
dc VOUT_LOW 0 1.2 0.05
meas dc sweep_pull_down find i(vout_low) at=0.6
dc VOUT_HIGH 0 1.2 0.05
meas dc sweep_pull_up find i(vout_high) at=0.6
.endc
.end
