cd /work/karlin/build/signoff/karlin/spec/lin/tt_range_1 && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/lin/tt_range_1/run.sp
