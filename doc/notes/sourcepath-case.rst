Operating-code search lost in a mixed-case checkout
===================================================

The start-up benches load the operating-code search from
benches/opsearch.inc through ngspice's sourcepath. In a checkout whose path
held capital letters (a scratch copy under /work/var/vE) every bench that
includes oscillator.inc stopped with "Could not find include file
benches/opsearch.inc", while the same commit ran in /work/main.

ngspice folds the value of ``set`` to lower case, so the search path became
/work/var/ve. macro.inc now sets the path with ``setcs``, which keeps
its case. startup_tx at tt and 1.80 V then ran in the mixed-case copy and
gave the same t90 (17.668 ns) and supply current (7.849 mA) as in
/work/main.
