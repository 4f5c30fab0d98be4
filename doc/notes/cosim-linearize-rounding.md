# Interpolated codes in the check deck

The first run of `cosim_check.sp` reported every window as wrong while printing equal values ("got 1021, expected 1021"). `linearize` interpolates the decoded code between time points, so a steady code of 1021 read back as 1020.9999999999. The deck now rounds every decoded vector to the nearest integer after `linearize`, and a deliberately swapped sign in the accumulator still gives 56 errors in 58 windows.
