cd /work/karlin/build/signoff/top/spec/psrr/tt && stdbuf -oL ngspice -b /work/karlin/build/signoff/top/spec/psrr/tt/run.sp
