# Reports

Every file here is generated. The table names each file's generator and the run that made it.

| File | Generator | Contents |
|---|---|---|
| `ibis_sg13g2_inv_1_typ.png` | `tandem-wave ibis` (`src/tandem_wave/ibis/plot.py`), drawn by the plot code of *57b51aa* from `build/ibis/sg13g2_inv_1.ibs` of run *98b3160*; `build/ibis/plots/sg13g2_inv_1_typ.png` of a later run is the same figure | sg13g2_inv_1 at typ (mos_tt, 1.20 V, 25 C): the four I-V tables on the left and the four fixture waveforms into R_fixture = 2730 ohm on the right |
| `findings.csv` | `tandem-wave study --record` (`make record`), run *190a6d0* | delay and slew of every IBIS-style method and of the transistor netlist on the check set (sg13g2_inv_1 and sg13g2_buf_8 at tt_25C, three unseen loads, both edges), with the errors in ps and percent; CI replays it with `make study` |
| `study.csv` | `tandem-wave study --whole` (`make run`), `tandem-wave study --whole` and `make ccomp` on a fresh clone of *b9c4e44*, the same figures as `make run` on *30a7e96* | delay and slew of the five IBIS-style methods, the CCS model and the transistor netlist for the six cells at the nine study points, on the nine study loads and both edges, with the errors in ps and percent and the command and commit of each row |
| `study_dual_waveform_delay.png`, `study_dual_waveform_slew.png`, `study_ramp_delay.png`, `study_ccs_delay.png` | `tandem-wave study --whole` (`src/tandem_wave/study/histograms.py`), `tandem-wave study --whole` and `make ccomp` on a fresh clone of *b9c4e44*, the same figures as `make run` on *30a7e96*, copied from `build/study/plots/` | error histograms of one method and quantity in percent, with one panel per corner and one per temperature. Each panel gives its count, misses, median, worst and share within 5%. The delay figures leave out the resistor to mid-rail, whose delay errors are drawn in ps in `build/study/plots/METHOD_midrail_delay.png` |
| `ccomp_sensitivity.csv` | `python -m tandem_wave.study.ccomp_sweep` (`make ccomp`, part of `make run`), `tandem-wave study --whole` and `make ccomp` on a fresh clone of *b9c4e44*, the same figures as `make run` on *30a7e96* | for each C_comp scale (0.5, 0.8, 1.25, 2), method (single and dual waveform), cell and IBIS column: the span of the load time-constant ratio, around the model's own fixture, over which the scaled model stays within 1 point of the unscaled one, and its worst error against the transistor netlist |
| `ccomp_single_waveform.png`, `ccomp_dual_waveform.png` | the same, copied from `build/study/ccomp/plots/` | the shift of the scaled model from the unscaled one, in points, against the load's time-constant ratio, one line a scale |
