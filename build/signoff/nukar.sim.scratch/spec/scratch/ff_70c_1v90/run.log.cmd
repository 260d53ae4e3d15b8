cd /work/main/build/signoff/nukar.sim.scratch/spec/scratch/ff_70c_1v90 && stdbuf -oL ngspice -b /work/main/build/signoff/nukar.sim.scratch/spec/scratch/ff_70c_1v90/run.sp
