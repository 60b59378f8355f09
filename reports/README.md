# Reports

Every file here is generated. The table names each file's generator and the run that made it.

| File | Generator | Contents |
|---|---|---|
| `ibis_sg13g2_inv_1_typ.png` | `tandem-wave ibis` (`src/tandem_wave/ibis/plot.py`), copied from `build/ibis/plots/sg13g2_inv_1_typ.png` | sg13g2_inv_1 at typ (mos_tt, 1.20 V, 25 C): the four I-V tables on the left and the four fixture waveforms into R_fixture = 2730 ohm on the right |
