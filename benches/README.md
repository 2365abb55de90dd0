# Benches

Plain ngspice decks with a title line. signoff runs those named in signoff/iclevelshiftcells.toml on the extracted
netlists at the corners and points their rows name; the others are run by the tests named beside them.
iclevelshift.bench runs a signoff deck outside signoff with the lines that signoff supplies.

| deck | what it measures | run by |
| --- | --- | --- |
| clamp_isoand_x1.sp | isoand_x1's clamp error and VDD current with ISO asserted and A floating or swept | signoff, rows isoand_x1_clamp and isoand_x1_clamp_current |
| seq_lsup_x1.sp | VDDH current of lsup_x1 with VDD at 0 V and while it ramps (iddh_na) | signoff, row lsup_x1_vdd_off |
| seq_lsupprot_x1.sp | the same for lsupprot_x1 | signoff, row lsupprot_x1_vdd_off |
| leg_lsup_x1.sp | leg currents of lsup_x1 at the slow corner | tests/test_lsup_x1_sizing.py |
| margin_lsup_x1.sp | lsup_x1 switching with half-width legs | tests/test_lsup_x1_sizing.py |
| delay_isoand_x1.sp, delay_lsdn_x1.sp | worst delay of every input at 10 fF and 100 fF beside the nearest kit cell (doc/delay.rst) | signoff, rows CELL_delay and CELL_drive; `python -m iclevelshift.delay`, tests/test_delay.py |
| delay_lsup_x1.sp, delay_lsupprot_x1.sp | the same, and history_pct, iddh_static_na and energy_pj | signoff, rows CELL_delay, CELL_drive, CELL_history, CELL_static, CELL_energy; `python -m iclevelshift.delay`, tests/test_delay.py |
| skew_lsup_x1.sp, skew_lsupprot_x1.sp | switched: both edges within 10 ns of A from the settled state, at any supply pair | signoff, rows CELL_switch_range at 36 points; tests/test_skew.py at the skewed pairs of case C2 |
| plateau_lsdn_x1.sp | lsdn_x1's node n with and without the coupling capacitor, its inverter's trip point | tests/test_lsdn_x1_plateau.py |

The stress benches (stress_isoand_x1, stress_lsup_x1, stress_lsupprot_x1, stress_lsdn_x1) are commands, `python -m
iclevelshift.stress CELL`, which write their own decks. For a cell with VDDH they also print vddh_max_v, the highest VDDH
at which every device stays within its rating with VDD up to first order, and the worst stress simulated at that VDDH.
