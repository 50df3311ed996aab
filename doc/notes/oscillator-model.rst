Oscillator model and its fit
============================

1. Model
--------

``model/bt_osc_model.sv`` is the period equation in real-number
SystemVerilog, T_out = 2·(R(code)·C_eff·V_th/VREF + t_dead) with
R(code) = R_0 − Σ b_k·W_k. Each half period is taken from the trim code as
it stands when that half starts, so the trim search sees a code change one
half period later, as it would on the oscillator. A high half is always
finished when enable falls.

2. Block runs
-------------

The model bench (``benches/model.py``, with the block runs in
``benches/model_blocks.py``) fits the nine parameters at its corner from two
ngspice runs, each stepping its sources with ``alter`` inside one run.

- V-to-I current. bt_core (extracted) with bt_mirror closing its bias loop,
  as in the array bench, with a 0 V source between bt_core's IOUT and the
  mirror's input. The current is read at code 0 and at each single bit.
  R_0 = VREF/I(0) and W_k = R_0 − VREF/I(2^k). Code 127 is read as well,
  and the sum of the weights predicts it within 0.03% to 0.22%.
- Period against a bench current. The mirror, the drawn capacitor and reset
  switch, the comparator and the clock logic, with a bench current into the
  mirror's input at four values from I(127) down to I(0), and bt_core's IOUT
  parked on a source. T_out/2 = C_eff·V_th/I + t_dead is fitted by least
  squares with V_th = VREF, so C_eff carries the mirror's ratio and the
  capacitance that Magic extracts on RAMP.

The model is fitted at the corner's own temperature and supply (tt at 27 °C
and 1.8 V, ss_cold at 0 °C and 1.62 V, ff_hot at 85 °C and 1.98 V), where
the trim bench trims every corner at 27 °C and 1.8 V. The search on the
model therefore lands on the trim bench's code only where the two
conditions give the same frequency.

3. Agreement
------------

The figures below are from the model bench of the clean-clone CI run of
2026-12-25 started 07:56 UTC on commit 77e4607. The error is the model's
period against the whole oscillator on transistors (extracted core), at
the code named.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_0
     - C_eff
     - t_dead
     - Code 0
     - Code 64
     - Code 127
     - Search code
     - Search error
   * - tt
     - 141.17 kΩ
     - 1.2451 pF
     - 3.37 ns
     - +0.040%
     - −0.074%
     - +0.009%
     - 71
     - −0.088%
   * - ss_cold
     - 158.76 kΩ
     - 1.3853 pF
     - 4.29 ns
     - +0.030%
     - −0.053%
     - −0.154%
     - 105
     - +0.213%
   * - ff_hot
     - 124.35 kΩ
     - 1.1114 pF
     - 2.85 ns
     - +0.044%
     - −0.078%
     - +0.064%
     - 27
     - +0.075%

The block runs took 148 to 169 s and the oscillator run 156 to 220 s a
corner in that run, with the other benches sharing the machine.

4. Planted fault
----------------

The fault ramp_mirror_unit deletes one unit pair of the mirror's RAMP
output, so the ramp gets three quarters of the input current. In the same
CI run, at ss_cold, C_eff rose from 1.385 to 1.823 pF (+31.6%), the search
ended at code 127 with fail raised and the search error was −7.79%, while
the model still agreed with the transistors within 0.17%. At tt and ff_hot
the search still found codes 110 and 76 within 0.25%, so the fault is caught
at ss_cold alone, by model_trim_search.
