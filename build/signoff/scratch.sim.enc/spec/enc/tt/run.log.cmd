cd /work/main/build/signoff/scratch.sim.enc/spec/enc/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.enc/spec/enc/tt/run.sp
