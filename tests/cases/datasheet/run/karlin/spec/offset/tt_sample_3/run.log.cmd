cd /work/karlin/build/signoff/karlin/spec/offset/tt_sample_3 && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/offset/tt_sample_3/run.sp
