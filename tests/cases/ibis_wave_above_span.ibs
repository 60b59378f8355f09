| Reader case: a rising waveform value 1 mV above 2 VDD.
| All other lines match ibis_good.ibs.
[IBIS Ver]     3.2
[File Name]    ibis_wave_above_span.ibs
[File Rev]     1.0
[Source]       Values are made up to test the reader.
[Notes]        One typ column, so min and max are NA throughout.
[component]    sg13g2_inv_1
[Manufacturer] IHP
[Package]
| variable     typ     min     max
R_pkg          0       NA      NA
L_pkg          0nH     NA      NA
C_pkg          0pF     NA      NA

[Pin]  signal_name  model_name
Y      Y            sg13g2_inv_1
VDD    VDD          POWER
VSS    VSS          GND

[MODEL]        sg13g2_inv_1
model_type     output
Rref = 2.73k
C_comp         10pF    NA      NA
[Temperature_Range]    25      NA      NA
[Voltage Range]        1.2V    NA      NA

[Pulldown]
| voltage      I(typ)     I(min)  I(max)
-1.2           -2.5mA     NA      NA
0              0          NA      NA     | zero at zero
0.6            1.5mA      NA      NA
1.2            2.5mA      NA      NA
2.4            3.1e-3     NA      NA

[pullup]
-1.2           2.4mA      NA      NA
0              0          NA      NA
0.6            -1.4mA     NA      NA
1.2            -2.4mA     NA      NA
2.4            -3.0e-3    NA      NA

[Ramp]
|              typ          min     max
dV/dt_r        0.72/45.1p   NA      NA
dv/dt_f        0.71/38.2p   NA      NA
R_load = 3M

[Rising Waveform]
R_fixture = 2.73k
V_fixture = 0
| time         V(typ)     V(min)  V(max)
-20p           0          NA      NA
0              0.3        NA      NA
25ps           2.401      NA      NA
100ps          1.2V       NA      NA

[Falling Waveform]
R_fixture = 2730
V_fixture = 1.2
-20p           1.2        NA      NA
0              0.9        NA      NA
25p            0.4        NA      NA
100p           0          NA      NA
[End]
