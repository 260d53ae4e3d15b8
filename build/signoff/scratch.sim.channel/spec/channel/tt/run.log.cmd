cd /work/main/build/signoff/scratch.sim.channel/spec/channel/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.channel/spec/channel/tt/run.sp
