Design failures
===============

Each entry is a failure met while designing a block, with its cause and the fix that went in. Figures
are from schematic runs with ``signoff sim`` at the corner named.

Rectifier core and clamp
------------------------

Inductor far off resonance
   The first core had only 56 fF of input capacitance, so the estimated inductor was far from resonance
   and RFIN swung 0.5 V peak to peak. A 0.22 pF MIM at the input and the coupling capacitors' bottom
   plates as wire loads bring the input to about 370 fF (363 fF small-signal at 1.2 V).

Gate stage never started under a held VRECT
   With VRECT held from t = 0, the gate stage's device could not bootstrap against about 1 V of source
   bias, the top stage starved and delivered 3 nA. A diode from VRECT to A4 now holds A4 up until D4
   has charged, D4 is coupled to VRECT, and the benches that hold VRECT ramp it.

Stage steps run away from each other
   Each rectifying gate is boosted by its own stage's step, so a stage whose step grows conducts more
   easily and the steps diverge until reverse leakage stops them. The output fell to 0.05 uA or one
   stage collapsed. Stacked DC capacitors, stage widths of 3, 5 and 8 um and ramped holds reduce it.
   The core can still settle in a collapsed state when VRECT is held up before the stages have charged,
   so the sensitivity probe presets the stage nodes on equal steps. This stays open (see the pending
   list).

Gate stage drifted without a load
   The unloaded gate stage's step crept up for microseconds and over-boosted the top stage, and PCE fell
   from 21% to 14.5% over 10 us. An lvt pfet diode in its own n-well now loads D4. A 1 to 10 Mohm
   resistor instead stopped the core working at -14 dBm.

Clamp latched on
   The clamp held VRECT at 0.78 V for microseconds because 400 fF of comparator gate sat on a sense node
   fed by a few nA. The mirror length went from 8 um to 1 um.

Clamp cycled VRECT by 0.9 V
   The shunt was too wide and emptied the reservoir faster than the sense chain released it. The shunt
   is now 4/2 um, with a smaller capacitor on the comparator node.

Clamp trip point spread with temperature
   The trip point reached 1.78 V at ff_cold. Shortening the sense pfet to L 4 um brought it to 1.74 V.

Clamp latched at start-up
   A regular-threshold pull-up in the comparator latched the shunt on during start-up, with VRECT stuck
   between 0.4 and 0.9 V. The pull-up is an lvt pfet.
