Trim search benches in Icarus
=============================

1. A search that never ended
----------------------------

The first cut of the model bench's search top held rst_n low from time zero
and enabled the model later. At ss_cold the search then stopped at trim 64
and ran into the testbench's time-out of 20,000 reference cycles, while
trim, done and fail were all known.

Cause. rst_n went from x to 0 at time zero, before the flip-flops of the
oscillator's clock domain were waiting on it, so their asynchronous reset
never ran. That domain has no clock until the model is enabled, and its
gate synchronisers and edge counters stayed unknown. The window's request
never rose, so the search waited for a count that never came. In silicon an
asynchronous reset held low clears the flip-flops whatever its edge, so
this is a fault of the testbench, not of the logic. The reset test reads
only the outputs, and would not have shown it.

Fix. The model bench's top starts rst_n high and drops it after 1 ns, so
the reset is an edge that every process sees. The reset test does the same
from an unknown rst_n after 10 ns. The logic bench's top holds rst_n low from
time zero but enables the model while the reset is still held, so the
oscillator's first edges run the flip-flops' reset branch.

2. The model and Icarus 12
--------------------------

The model's output loop left the low half period with a ``break`` when
enable fell. Icarus 13, the one on this machine's path, takes it. Icarus 12
stops with "sorry: break statements not supported", and CI would install
Debian's Icarus if none were found. The high half period is now run only
while enable is still high, with no ``break``, and the model, the search
and the model bench's top compile under both versions (run by hand with
/usr/bin/iverilog, version 12.0, and with iverilog 13.0). The model bench's
search at tt ended on code 71 with either form.

3. Planted faults outside the schematic folders
-----------------------------------------------

``make check-generated`` dry-runs every planted fault on a copy of the
folders that the patches touch, and it copied only xschem/ and layout/. The
logic fault patches rtl/, so the dry run failed. The target now copies
every folder that the patches name.
