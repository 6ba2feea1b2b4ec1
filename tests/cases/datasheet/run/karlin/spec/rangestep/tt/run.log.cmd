cd /work/karlin/build/signoff/karlin/spec/rangestep/tt && stdbuf -oL ngspice -b /work/karlin/build/signoff/karlin/spec/rangestep/tt/run.sp
