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
   so the sensitivity probe presets the stage nodes on equal steps.

Core stalled after a fast sag
   The gate stage's peak detector was an nfet diode whose source sits 1.3 to 1.9 V above its body, so its
   threshold was about 0.7 V at ss_cold and A4 could not follow VRECT down. After the pump pulled the
   reservoir from 1.6 to 0.62 V, A4 stayed at 1.58 V, the top device's boost grew from 0.3 to 0.96 V, it
   conducted both ways and shorted A3 to VRECT, and the core stalled for about 2 us (for good at ss_cold
   in discontinuous mode). The detector is now an lvt pfet diode in D4's n-well, free of body effect, and
   the core charges again within 0.2 us of the sag at tt, ss_cold and ff_hot. A stronger step load alone
   fixed tt but not ss_cold.

Gate stage step load against PCE and boost margin
   With the pfet detector, the old 0.42/1 um step load held D4 too high and cost 4 to 7 points of PCE
   (14.0 to 15.6%). A 2/0.35 um load let the stage steps run apart at ff_hot, -14 dBm, and boosted the
   first stage 0.11 V past its threshold. The minimum 0.42/0.35 um device gives 18.9 to 21.7% and leaves
   one margin at -25 mV (XV1 at ff_hot, -14 dBm), which stays open.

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

Minimum metal area in the first drawn core
   The first run of ``signoff run signoff/rect_core.toml --only drc`` on the drawn core found 12 metal1 and
   14 metal3 shapes under their minimum areas. The generators draw a contact at both ends of every gate,
   and an unused gate pad is about 0.07 um2 of metal1 against 0.083 um2. The metal3 pads of the via stacks
   were 0.44 um square. Unused gate pads are now widened outwards and the via stack pads are 0.5 um square.
   Leaving out the unused gate contact (topc 0 or botc 0) was tried first, but it moves the device inside
   its cell, so the script's contact positions no longer held.

Clamp loop cycled at the slow corner
   On the extracted core at ss_cold, ``signoff sim signoff/gotjoule.toml clamp`` showed the clamp as a
   relaxation oscillator. VRECT rose to 1.742 V, the shunt emptied the reservoir to 1.40 V in about 20 ns,
   and the cycle repeated every 350 ns (ripple 332 mV, overshoot 166 mV). The schematic core at tt held a
   48 mV limit cycle at about 14 MHz, and only ff_hot settled (extracted, ripple 6.3 mV). The inverter
   switched the 400 uA shunt fully on against 40 to 80 uA of core current, so VRECT fell at about 16 V/us
   into the 20 pF reservoir, while the sense node lagged VRECT by about 150 ns by hand (0.3 uS of junction
   conductance at 10 nA against 40 fF of gate) and the comparator node integrated the error on tens of
   fF. The inverter is now a pfet that feeds a 1:20 nfet mirror. The pfet's source on VRECT gives the
   loop a proportional path beside the integrating comparator node.

   With the mirror alone, the schematic clamp settled at ss_cold (ripple 6.8 mV, overshoot 15.7 mV), but
   at ff_cold VRECT rose to 1.762 V at start-up, 42 mV over the level it settled at. The capacitor from
   the comparator node to VRECT partly cancelled the proportional path, and the sense node still lagged.
   That capacitor is gone, and a 3 x 3 um MIM from VRECT to the sense node now divides a fast move of
   VRECT as the junctions do. The schematic then gives 1.658 V, 6.0 mV overshoot and 4.2 mV ripple at
   ss_cold, and 1.627 V, 5.5 mV and 4.6 mV at tt.
   On the extracted core (``signoff sim signoff/gotjoule.toml clamp --samples 0``) the highest VRECT is
   1.762 V at ff_cold, the overshoot at most 18.0 mV (ss_cold) and the ripple at most 5.9 mV (ff_hot).

LDU1
----

Divider lag
   With a MIM on every unit node of the ladder, the poly-to-substrate parasitics added up along the ladder
   and the taps lagged 80 mV at 1 V/us. Only the two taps now carry capacitors, in the section ratios,
   with the top one about 12% larger to offset the tap parasitics. The taps follow within 5 to 7 mV.

MOS resistor in the reference
   A self-cascode beta multiplier with a weak-inversion MOS resistor changed its current sevenfold between
   neighbouring sizes and ran away at L 1.5 um. The core uses a poly resistor instead.

Start-up kick leaked into the core
   The kick device, cleared by a mirror of the core, leaked into the core, so VREF drifted for tens of us
   and hid the real core current. The kick is now an svt device cleared by a device gated from VREF.

Boost switching disturbed VREF
   Switching the comparator tails on a shared NBIAS kicked the core. Each comparator now makes its own bias
   diode from a copy of PBIAS.

Slow bias nodes
   Large mirror gates and a weak diode delayed VREF by several us, and the VCO's BP node delayed its start
   by 2 us. The VCO now uses a 4x bias diode, small mirrors and a 130 fF kick from EN.

Reference overshoot at start-up
   On a 1 V/us ramp the kick drove the LDU1 core far past its operating point. VREF reached 1.17 V and then
   decayed for about 20 us, set by 73 um2 of long gates on PBIAS at a 4.4 nA core and by the 22.5 Mohm PTAT
   string, so EN came 9 us after the ramp. The core now runs at about 11 nA through 6.25 Mohm, every gate
   on PBIAS is small and short, and the PTAT string is 10 Mohm. VREF is within 10 mV of its final value
   3.3 us after VRECT passes 0.8 V at tt, against the 1 us budget.

Off-level fell on fast falls
   Once VREF was fast it followed a 0.3 V/us fall of VRECT, and the fast off-level dropped to 0.70 V. A
   4 fF MIM from VRECT to the core's resistor node and 25 fF on VREF filter it. Twice that capacitance on
   the resistor node let VREF come from below during the 1 us ramp at ff_hot, and EN asserted.

Ready from leakage
   The ready flag compared two mirror ratios, so leakage alone could report ready with the core off. NRDY
   is now pulled low only through a device gated by VREF.

Spurious EN at low VRECT
   On slow ramps the latch set while VRECT was below the devices' thresholds. lvt pull-downs on Q hold it
   low there.

Measure named after a node
   A ``.meas`` result named like a node (nrdy) shadowed ``v(nrdy)`` and made later measures fail. No
   measure is named after a node.

VCO and pump
------------

Native rail gate too slow
   A 0.5 pF capacitor on the rail follower's gate, fed by a few tens of nA, took about 50 us to charge. A
   smaller capacitor and a kick from EN bring it up at once.

Ring and clock drivers at ss_cold
   The svt inverters, not the starving mirrors, set the ring delay at ss_cold, and svt clock drivers let CK
   collapse. Both are lvt devices now.

Thin-oxide stress in the pump
   With the clock swinging the full VRECT of 1.75 V, a reversed pump device saw 2.7 V. The drivers now run
   from a native-follower rail, so CK and CKB swing about 1.3 V and the largest device voltage is 1.80 V.

LDU2 and output switch
----------------------

Multiplier ignored
   ``mult=8`` on a kit nfet was taken as 1, so the PTAT step was 12 mV and REF was 0.7 V. Parallel devices
   are repeated instances.

Comment after a device line
   A size reason written after a device as ``* ...`` was read as part of the netlist by signoff. Size
   reasons on a device line use ``$``.

Reference from below
   A kick into BIASN let REF approach from below, so the close comparator could fire during the 2.7 V hold.
   REF is now held up until ready and settles from above.

Start-up kick too strong
   The first kick drew several uA for about 12 us, around 70 pC against the 29 pC in a 10 pF store. The
   kick now runs through 20 Mohm of poly and the pfets are degenerated.

Levels read inside the closing sag
   The first level readings were taken on VSTORE, which sags within one time step as the switch closes,
   so the ladder was set from 2.997 V against a real 3.135 V. Levels are read on the source side.

False operating point of the poly ladder
   res_xhigh_po gave a solution of about 27 kV in a second ``tran`` without ``uic`` and at a sharp corner
   of the source. The quasi-static run uses ``uic`` and ends on the ramp.

Comparator buffer at mid-rail
   At DC a comparator buffer at mid-rail drew tens of uA, sagged VSTORE through the source resistance and
   held STOP at about 1.3 V. The buffer pull-downs are starved to 40 nA and the comparators have hysteresis.

Reference spread from mirrors
   Weak-inversion pfet mirrors gave REF a sigma of 73 mV and v_close spread from 2.8 to 3.4 V. 0.2 V of
   poly source degeneration brings the sigma to 18 mV.

Ready from leakage
   Ready could be raised by leakage-level current, giving a false closure and STOP at 1.7 V on the ss_cold
   quasi-static ramp. A second check now compares the pfet current with twice the nfet current.

Boost kicked REF
   Switching the boost kicked REF by 100 mV and gave a false STOP right after closure at ss_cold. REF
   carries 200 fF.

REF followed the slew
   Unequal time constants at the degeneration sources made REF follow the VSTORE slew (+18% at
   +0.3 V/us). 80 fF on S3 matches them.

Ready lost on a fast fall
   A -1 V/us fall upset the ready comparison, reset the latch and opened the switch at 2.17 V. Ready is
   latched and is reset only by the zero-current detector.

Close comparator too slow
   At 10 nA the close comparator closed at 3.5 V on the fast ramp. It runs at 40 nA, and the fast close
   level is still 0.19 V above the slow one at tt.

Open level too high in the whole circuit
   In the first whole-circuit run at tt the switch reopened at 1.866 V, above the 1.6 to 1.8 V window,
   because the open tap sat at 0.617 of the ladder. At 0.677 the whole circuit, whose storage falls more
   slowly once the pump runs during the burst, reopened at 1.620 V, at the bottom of the window. The tap
   is at 0.655 (static open level 1.728 V at tt).

Closing level against the started state
   Moving the close tap to 0.411 of the ladder brought the whole circuit's closing level to the middle of
   its window, but the static threshold then fell below the 2.9 V started state, and the switch was closed
   at t = 0 in the whole-circuit run. The tap is back at 0.401, and the whole-circuit bench now counts a
   closure only after EN has risen.

Early closure after a dip below the working range (open)
   In one of 30 mismatch samples at tt, LDU2 closed the switch at 1.93 V on the way back up after the
   storage had dipped to 1.5 V, below LDU2's 1.6 V working range. REF sags there while ready stays
   latched, and it comes back from below. The levels bench reads such an early closure as the fast
   closing level. This is not fixed yet and stands on the pending list.

Whole circuit
-------------

Comparison operators in ngspice's control language
   ``>`` and ``<`` in a ``let`` are output redirections in ngspice's control language, so the first
   whole-circuit run lost its figures after 13 CPU minutes. The bench uses ``gt`` and ``lt``.

LDU2 not ready at the started state
   Starting every node but the storage at 0 V left LDU2 5 to 8.5 us to become ready while the pump ran on
   past the closing level. The started state now comes from the operating point with the storage held at
   2.9 V, which is LDU2's settled state, since the storage has powered it all along.

Sensitivity probe fooled by the clamp
   The search first judged the slope of the last 100 cycle means. At ss_hot the clamp trips near 1.46 V,
   and a probe well above the sensitivity charged the reservoir into it within its 1500 cycles, where the
   mean falls, so the top of the bracket seemed not to rise. The search now compares the mean of the last
   100 cycles with the start level.

Sensitivity probe emptied the reservoir
   The first probes started every node but VRECT at 0 V, so the pump's diodes and the LDU1 start-up drew
   about 9 pC from the reservoir in the first 170 ns and the search found -8.7 dBm at ss_cold. The probe
   now starts from the operating point with the reservoir, the core's stage nodes and the storage held.
