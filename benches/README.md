# Benches

Plain ngspice decks with a title line. signoff runs those named in signoff/iclevelshiftcells.toml on the extracted
netlists at every corner; the others are run by the tests named beside them.

| deck | what it measures | run by |
| --- | --- | --- |
| clamp_isoand_x1.sp | isoand_x1's clamp error and VDD current with ISO asserted and A floating or swept | signoff, rows isoand_x1_clamp and isoand_x1_clamp_current |
| seq_lsup_x1.sp | VDDH current of lsup_x1 with VDD at 0 V and while it ramps (iddh_na) | signoff, row lsup_x1_vdd_off |
| seq_lsupprot_x1.sp | the same for lsupprot_x1 | signoff, row lsupprot_x1_vdd_off |
| leg_lsup_x1.sp | leg currents of lsup_x1 at the slow corner | tests/test_lsup_x1_sizing.py |
| margin_lsup_x1.sp | lsup_x1 switching with half-width legs | tests/test_lsup_x1_sizing.py |
| skew_lsup_x1.sp, skew_lsupprot_x1.sp | lsup_x1 and lsupprot_x1 at the skewed supply pairs of case C2 | tests/test_skew.py |
| plateau_lsdn_x1.sp | lsdn_x1's node n with and without the coupling capacitor, its inverter's trip point | tests/test_lsdn_x1_plateau.py |

The stress benches (stress_isoand_x1, stress_lsup_x1, stress_lsupprot_x1, stress_lsdn_x1) are commands, `python -m
iclevelshift.stress CELL`, which write their own decks. For a cell with VDDH they also print vddh_max_v, the highest VDDH
at which every device stays within its rating with VDD up to first order, and the worst stress simulated at that VDDH.
