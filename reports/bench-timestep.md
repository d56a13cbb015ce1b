# Extracted bench: time-step caps

Command: `.venv/bin/python -m olkeep.bench.timestep` (lab 1 references, extracted). A session is two ngspice decks (olkeep/bench/extracted.py): `hold` (the hold decays, cap stop / MAXSTEP_DIV) and `edges` (delays, energy, setup, pin charge, cap MAXSTEP_MIN).

## Hold deck, mos_ss 125 C: hold voltages (`hd*`, dyn at the end of each window) against stop/8000

| divisor | wall s | worst hold-voltage difference mV | measure |
|---|---|---|---|
| 250 | 13 | 1.74 | hd9kown |
| 1000 | 25 | 0.64 | hd3kkeeper_period |
| 4000 | 46 | 0.20 | hd1kown |
| 8000 | 81 | 0.00 | hd9kown |

The bench uses stop/1000 (MAXSTEP_DIV).

Every deck ties each node to ground through rshunt = 1e+15 ohm (olkeep/bench/deck.py), so a damaged copy's floating node cannot abort a session: at stop/1000, with vs without it, the worst hold-voltage difference is 0.019 mV (hd5kkeeper_period).

Hold deck vs the one-deck session (edges and hold together, stop/1000): worst hold-voltage difference 0.656 mV (hd3kkeeper_period); wall 25 s vs 102 s.

## Edges deck, mos_tt 27 C (kit counterparts included): 112 delays against a 1 ps cap

| cap | wall s | worst delay difference ps | measure |
|---|---|---|---|
| 1 ps | 778 | 0.00 | kb13k3 |
| 5 ps | 109 | 0.12 | dp1k3 |
| 10 ps | 69 | 0.59 | de2k3 |
| one deck, stop/1000 | 114 | 15.29 | dp2k3 |

The bench's edges deck uses 10 ps (MAXSTEP_MIN).
