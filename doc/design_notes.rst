Design notes
============

Each entry is a failure met while building zonetrim_dac, with its cause and the fix that the
design or the benches now carry. Figures name the run that showed them.

Logic through d_cosim hangs on a wide output port
-------------------------------------------------

The step deck with the logic held after done made no progress at all, and 0.1 ns of transient
did not finish in five minutes. The cause is the Icarus bridge of ngspice's d_cosim
(``ivlng.so``), which hangs or passes wrong values as soon as an output port is wider than
32 bits. Ports of 32 bits and less work, and the ports of a module are joined in their declared
order, so a node list written most significant bit first still maps as one vector. cal_cosim
and the bench fixture hold_codes therefore split their 40 output bits into ports of at most
32 bits, and zonetrim_dac lists the same 40 nodes as before.

Unknown states from adc_bridge doubled the logic's clock
--------------------------------------------------------

adc_bridge passes an unknown while its input lies between in_low and in_high, so a clean
rising edge arrives at the logic as 0, x, 1 and counts as two edges. The bridges of
zonetrim_dac use one threshold at vdd/2, and cal_cosim reads an unknown input as 0.

Single preamp stage short of gain at ff_hot
-------------------------------------------

The comparator's input common mode is vdd - 50 mV, which leaves about 0.4 V for the load
drop. One resistive-load stage reached a gain of 9.4 at ff_hot against the 10 that the plan
asks. The preamp is now two stages (measured 29 at ff_hot, 44 at tt and 66 at ss_cold in
``signoff sim signoff/zonetrim.toml cmp_noise``).

Unresolved StrongARM too close to the detector threshold
--------------------------------------------------------

With standard pfets in the cross-coupled pair, a StrongARM left balanced by a zero input sat
at 0.64 V at ss_cold, only 45 mV above the trip point of the tie detectors. The pair is now
lvt, which holds an unresolved latch at 0.88 V to 1.14 V, well above the 0.45 V to 0.56 V
trip point, so a tie sets nothing and the SR latch keeps its last valid value (cmp_zero,
level_margin_v of 0.85 V at ss_cold).

Fractional trim sources did not scale
-------------------------------------

Making the 1/2, 1/4 and 1/8 LSB trim sources by width gave 1/8 LSB ratios of 0.78 to 0.99
across corners, by length 1.03 to 1.14, and by series stacks 0.91 to 0.94. The fractional
sources are now parallel units of one small device on their own bias line vbn_trim, made by
a replica of eight such units at one LSB, which gives exact binary ratios (trim step 0.123 LSB
to 0.124 LSB at every corner in ``signoff sim signoff/zonetrim.toml array_dc``).

Decoupling slowed the trim line
-------------------------------

A 0.4 pF capacitor on vbn_trim made a trim step settle to 0.01 LSB in 9.3 ns, nearly the
whole 10 ns between setting a trial and the strobe. The capacitor was removed, and the step
settles in 4.4 ns at every corner.

Bias generator needs a nodeset at ss_cold
-----------------------------------------

At ss_cold the operating point of bias_gen fell back to gmin stepping without help. The
benches give ``.nodeset`` values on the bias nodes so that the operating point converges
directly.
