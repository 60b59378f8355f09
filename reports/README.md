# Reports

Every file here is generated. The table names each file's generator and the run that made it.

| File | Generator | Contents |
|---|---|---|
| `ibis_sg13g2_inv_1_typ.png` | `tandem-wave ibis` (`src/tandem_wave/ibis/plot.py`), drawn by the plot code of *57b51aa* from `build/ibis/sg13g2_inv_1.ibs` of run *98b3160*; `build/ibis/plots/sg13g2_inv_1_typ.png` of a later run is the same figure | sg13g2_inv_1 at typ (mos_tt, 1.20 V, 25 C): the four I-V tables on the left and the four fixture waveforms into R_fixture = 2730 ohm on the right |
| `findings.csv` | `tandem-wave study --record` (`make record`), run *190a6d0* | delay and slew of every IBIS-style method and of the transistor netlist on the check set (sg13g2_inv_1 and sg13g2_buf_8 at tt_25C, three unseen loads, both edges), with the errors in ps and percent; CI replays it with `make study` |
