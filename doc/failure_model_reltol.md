# Model operating point short of its load

A unit test held the compiled model's pass current to the Python pass law at the operating point with a 1 mA load. At ngspice's default `reltol=1e-3` the pass law at the printed GATE voltage gave 0.5 % more current than the load drew, and the gate sat 0.46 mV below the point where the two agree. With lambda set to 0 they agreed, which points at the operating point stopping before the output-conductance term had converged.

At `reltol=1e-4` the gate came within 1 uV of the law, which the tests now use. Every configuration of the project already sets `reltol=1e-4`, so no signoff run was affected. The note Behavioural model states the condition.
