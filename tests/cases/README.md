# Test cases

`rc_raw.sp` is an RC low-pass of 1 kOhm and 1 nF (corner 159.15 kHz) driven by a 1 V pulse and a unit AC source. `tests/test_raw.py` runs it with ngspice into a temporary folder, which writes `rc_binary.raw` and `rc_ascii.raw`, each with a transient plot of 77 points and an AC plot of 10 points holding `v(a)`, `v(b)` and `i(v1)`. The truncated and garbled files that the tests need are cut from these at run time. Ideal elements are used because only the file format is under test.

`ctrl_finish.rpt` is cut from the final report (6_finish.rpt) that the OpenROAD flow wrote for bb_ctrl with `benches/ctrl_flow.py`: each timing path keeps its headings and its last lines, and the corner of the asynchronous hold path was changed from fast to slow so that the two hold paths differ in corner. The worst hold path is 0.19 ns at the fast corner and the worst setup path 18.50 ns at the slow corner. `tests/test_ctrl_flow.py` reads it, and builds its violated and garbled variants at run time.

`model_opamp_noise.txt` is one op-amp's input noise as the model bench's op-amp run writes it with ngspice's `wrdata` (frequency, then density in V/rtHz), and `model_opamp_noise_garbled.txt` is the same line with a word in place of the density. `tests/test_model.py` reads both and expects the second to fail.
