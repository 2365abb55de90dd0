# Benches

ngspice testbenches, one per figure family (stress, match, clamp, sequencing). Each is a plain deck with a title
line that signoff runs on the extracted netlists at every corner. None is written yet; signoff/pending lists the
rows that wait for them.
