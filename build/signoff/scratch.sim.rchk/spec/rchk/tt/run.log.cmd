cd /work/main/build/signoff/scratch.sim.rchk/spec/rchk/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.rchk/spec/rchk/tt/run.sp
