cd /work/karlin/build/signoff/karlin/spec/lin/tt && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/lin/tt/run.sp
