cd /work/karlin/build/signoff/karlin/spec/offset/tt_range_1_sample_2 && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/offset/tt_range_1_sample_2/run.sp
