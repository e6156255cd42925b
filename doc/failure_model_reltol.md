# Model operating point short of its load

A unit test held the compiled model's pass current to the Python pass law at the operating point with a 1 mA load. At ngspice's default `reltol=1e-3` the operating point stopped with the pass current 0.5 % above what the law gives at the printed GATE voltage, and the gate sat 0.46 mV low. With lambda set to 0 the two agreed, so Newton stopped early on the output-conductance term before the current had converged.

At `reltol=1e-4` the gate came within 1 uV of the law, which the tests now use. Every configuration of the project already sets `reltol=1e-4`, so no signoff run was affected. The note Behavioural model states the condition.
