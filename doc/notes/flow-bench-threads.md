# Flow bench: one thread under signoff

The first CI run with the flow as a sign-off bench (commit f4a0ddc) ran the flow's detailed router on one thread (`-threads 1` in its command line). signoff starts every bench with `OMP_NUM_THREADS=1`, because it counts a bench as one core, and `nproc`, which `benches/flow.tcl` asked for the core count, obeys that variable. Run alone on 8 cores, the lane's detailed route had taken about 3 minutes with 5 to 6 cores busy, so on one thread the two flows of the bench and of the planted derate slip would not have fitted the bench's 45-minute time-out or CI's hour. We stopped that run 30 minutes in.

`.ci/run` now exports `FLOW_CORES=$(nproc)`, taken before signoff starts, and the bench uses it in place of `nproc`. The flow's routers then share the machine with the benches that run beside them. In the run of d9288f6 the flow took 1,052 s inside the spec check (874 s alone), and the lane bench beside it ran 3.8 to 4.4 CPU seconds a simulated bit, against 3.5 to 4.1 without it.
