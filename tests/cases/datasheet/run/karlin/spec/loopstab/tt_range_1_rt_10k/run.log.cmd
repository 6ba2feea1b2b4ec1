cd /work/karlin/build/signoff/karlin/spec/loopstab/tt_range_1_rt_10k && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/loopstab/tt_range_1_rt_10k/run.sp
