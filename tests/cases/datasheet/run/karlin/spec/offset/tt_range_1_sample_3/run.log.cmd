cd /work/karlin/build/signoff/karlin/spec/offset/tt_range_1_sample_3 && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/offset/tt_range_1_sample_3/run.sp
