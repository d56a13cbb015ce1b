# Verilog == ngspice

Regenerate: `.venv/bin/python -m olkeep.views.vcheck --report` (26 s, 3 sessions). Each cell's model in lib/olkeep.v (Icarus, -gspecify) and its klayout-pex netlist (ngspice) on one stimulus (olkeep/views/vcheck.py): samples at the end of every clock phase must be equal; every ngspice output edge must come no later than the corner's Liberty delay + 10 % after its cause (and within +-10 % for the characterized vector / a flip-flop's clock); Icarus's edges must sit at the typ Liberty delays.

| cell | corner | samples | ngspice edges | verdict | first problem |
|---|---|---|---|---|---|
| olk_c2mos_latch | typ | 18 | 8 | equal | - |
| olk_dom_and2_k | typ | 16 | 4 | equal | - |
| olk_dom_and2_nk | typ | 16 | 4 | equal | - |
| olk_dom_and3_k | typ | 32 | 4 | equal | - |
| olk_dom_and3_nk | typ | 32 | 4 | equal | - |
| olk_dom_ao22_k | typ | 64 | 28 | equal | - |
| olk_dom_ao22_nk | typ | 64 | 28 | equal | - |
| olk_dom_buf_k | typ | 8 | 4 | equal | - |
| olk_dom_buf_nk | typ | 8 | 4 | equal | - |
| olk_dom_or2_k | typ | 16 | 12 | equal | - |
| olk_dom_or2_nk | typ | 16 | 12 | equal | - |
| olk_dom_or4_k | typ | 64 | 60 | equal | - |
| olk_dom_or4_nk | typ | 64 | 60 | equal | - |
| olk_domfl_and2 | typ | 16 | 4 | equal | - |
| olk_dr_mux2 | typ | 32 | 32 | equal | - |
| olk_se10_dff | typ | 18 | 11 | equal | - |
| olk_tspc_dff | typ | 18 | 5 | equal | - |
| olk_c2mos_latch | slow | 18 | 8 | equal | - |
| olk_dom_and2_k | slow | 16 | 3 | equal | - |
| olk_dom_and2_nk | slow | 16 | 4 | equal | - |
| olk_dom_and3_k | slow | 32 | 4 | equal | - |
| olk_dom_and3_nk | slow | 32 | 4 | equal | - |
| olk_dom_ao22_k | slow | 64 | 28 | equal | - |
| olk_dom_ao22_nk | slow | 64 | 28 | equal | - |
| olk_dom_buf_k | slow | 8 | 4 | equal | - |
| olk_dom_buf_nk | slow | 8 | 4 | equal | - |
| olk_dom_or2_k | slow | 16 | 12 | equal | - |
| olk_dom_or2_nk | slow | 16 | 12 | equal | - |
| olk_dom_or4_k | slow | 64 | 60 | equal | - |
| olk_dom_or4_nk | slow | 64 | 60 | equal | - |
| olk_domfl_and2 | slow | 16 | 4 | equal | - |
| olk_dr_mux2 | slow | 32 | 32 | equal | - |
| olk_se10_dff | slow | 18 | 13 | differ | sample 9 at 13.51 ns: Verilog [0, 0] ngspice [0, 1] (['Q', 'Q_N']) |
| olk_tspc_dff | slow | 18 | 5 | equal | - |

- olk_se10_dff (olk_se10_dff Verilog == ngspice, slow): 5 problem(s): **NOT met**.
