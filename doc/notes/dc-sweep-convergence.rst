False steps in the DC sweeps
============================

1. Symptom
----------

The array bench at ss_cold gave steps of -4 to -19 LSB in the V-to-I current
at bit transitions (codes 31 to 32, 70 to 71), while operating points run one
code at a time at the same corner stepped cleanly (4.031 uA at code 31,
4.053 uA at code 32). On the extracted core the same sweep at ss_cold stalled
in gmin stepping for more than 20 minutes.

2. Cause
--------

Up to seven trim bits flip between adjacent codes. With ngspice's default
iteration limits a point that fails to converge keeps the previous point's
solution after gmin stepping, which shows as a false step. The first
operating point of the extracted core at ss, 0 C had no guess near the
working point at all.

3. Fix
------

The DC benches (array, headroom, loop, noise, tcblock) set itl1 and itl2 to
1000 and give a .nodeset near the working point on the core's port nets. The
ss_cold sweep then gave 0.40 LSB on the schematic in 84 s, and 0.458 LSB on
the extracted core in 107 s (the run deck of ``signoff sim
signoff/bugle_tick.toml array --corner ss_cold`` with the guess added by
hand). Part of the -19 LSB that the first whole run blamed on the TC device
at ss_cold (the note on the TC device saturating at ss_cold) may have been
this artefact as well; that run was not repeated with the old circuit.
