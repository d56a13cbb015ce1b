# Extracted bench: time-step cap vs hold measures

Command: `.venv/bin/python -m olkeep.bench.timestep` (lab 1 references, extracted, mos_ss 125 C, one session per divisor; the cap is stop / divisor).

Hold voltages (`hd*`: dyn at the end of each hold window) against stop/8000.

| divisor | wall s | worst hold-voltage difference mV | measure |
|---|---|---|---|
| 250 | 91 | 6.44 | hd9kown |
| 1000 | 157 | 0.83 | hd9kown |
| 4000 | 535 | 0.04 | hd9kown |
| 8000 | 832 | 0.00 | hd9kown |

The bench uses stop/1000 (olkeep/bench/extracted.py MAXSTEP_DIV).
