cd /work/karlin/build/signoff/karlin/spec/loopstab/tt && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/loopstab/tt/run.sp
