cd /work/main/build/signoff/scratch.sim.encdbg/spec/encdbg/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.encdbg/spec/encdbg/tt/run.sp
