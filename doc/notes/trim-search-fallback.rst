Trim search far from its first guess
====================================

1. Symptom
----------

The trim command stopped on a mismatch sample at tt. Its first guess was
code 120, it stepped 12 codes down without the frequency error changing
sign, and it raised an error, so that sample gave no trim_code or
trim_reached figure.

2. Cause
--------

The search walked one code per oscillator transient from the predicted code
toward the sign change of the error and gave up after 12 transients, so any
first guess more than 11 codes from the crossing failed. The prediction
scales the ramp time by the V-to-I current table, and a sample whose top
codes saturate (codes 110 to 127 give almost the same frequency, and not
quite in order) can put it tens of codes away. Each step there moves the
error very little.

3. Fix
------

The search keeps a bracket around the target, a code under it and a code
over it. A bound one code outside the range stands for a range end that the
target may lie beyond, and is never measured. After the first guess, one
step toward the target gives the local slope. While the crossing predicted
by the last two codes lies within 8 codes, the next code is the one just
past that crossing, which closes the bracket from both sides in one or two
more transients. Otherwise the next code halves the bracket. A step to a
predicted crossing is taken only if the transients left can still halve the
wider side that it may leave, so a search over codes 0 to 127 never takes
more than 10 transients (the first guess and seven halvings need 8). The
search ends on the nearer of two adjacent codes, the lower one on a tie, or
on code 0 or 127 with reached false when the target lies beyond that end. A
measurement that is not a finite, positive frequency stops the search with
an error.

The probe transient at code 64 that feeds the prediction is not counted,
and a search that visits code 64 reuses it.

The Python tests cover a first guess 40 codes off with flat top codes, a
target among the flat, slightly disordered top codes, targets beyond either
end of the range, every start against linear and saturating curves (at most
10 measurements each, and the code that a full sweep gives), uneven binary
weights that send the step to the predicted crossing astray, the tie rule
and garbled measurements.

The runs below were made after the change, on the schematic. The ss_cold
and ff_hot figures are the trim rows of the reference run inside ``signoff
run signoff/bugle_tick.toml --only faults``, which reached its 60-minute
limit on two cores before the tenth ff_hot sample finished. The sample of
the symptom was not rerun by itself.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Result
   * - ``python3 -m pytest -q tests``
     - 115 passed.
   * - ``signoff sim signoff/bugle_tick.toml trim --corner tt --samples 10``
     - Nominal code 66 at +0.034%. Ten samples at codes 50 to 83, errors
       -0.24% to +0.13%. Each search measured 2 or 3 codes (4 or 5
       simulations with the current table and the probe).
   * - trim at ss_cold, nominal and ten samples
     - Nominal and eight samples end on code 127 with reached false
       (-2.3% to -25.4%), one code measured each. Sample 3 reaches code 124
       at -0.05% with 4 codes. Sample 9 starts from code 120 and reaches
       code 113 at -0.045% with 5 codes (120, 119, 112, 114, 113).
   * - trim at ff_hot, nominal and nine samples
     - Nominal code 10 at -0.036%. Sample 2 ends on code 0 with reached
       false (+4.36%). The others reach codes 3 to 24 at -0.19% to +0.16%,
       with 4 or 5 codes each.
