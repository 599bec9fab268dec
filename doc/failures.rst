Design failures
===============

Each entry is a failure met while designing a block, with its cause and the fix that went in. Figures
are from ``signoff sim`` runs at the corner named. Every block is simulated from its schematic, except
rect_core in the entries written after it was drawn (the clamp loop at the slow corner, the minimum metal
area, and every whole-circuit entry from the started state onwards), which use its extracted layout.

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

Fast on-level blocked by the off comparator
   On a 1 V/us rise at tt the first cut's off comparator released RESET 0.26 us after its tap crossed
   VREF and the on comparator took another 0.26 us, so EN came only at the top of the 1.25 V ramp
   (``v_on_fast`` 1.246 V against ``v_on`` 1.150 V, ``signoff sim`` of ``ldu1_levels``, schematic). A
   ramp that stops at 1.25 V also hides a late enable, so the fast ramps now run on to 1.45 V. Both
   comparators now run an armed tail (11 x their bias diode) while EN is low, the on comparator's
   bias diode gets a 20 fF kick from ENB on rises, and the latch's logic devices are 0.15 um long with
   an RC of 0.1 us on its rail instead of 0.25 us. After a 1 us dip to 0.7 V the on path now takes
   67 to 91 ns at the five corners.

Rise sensor kept a memory of the last fall
   A pfet diode with a capacitor to ground, mirrored into the bias diode, sensed the rise rate well,
   but after a 0.3 V/us fall its node sat high and recovered only through its rest current, so after
   a dip the on path was 40 ns slower than on a first rise (tt). A faster rest current closed a loop
   through the bias diode that tripled the idle current (LDU1 alone 0.78 uA at 1.1 V). The kick is now
   a capacitor from ENB, which follows VRECT only while EN is low.

Kick starved the off comparator
   With the same kick on the off comparator, the fall of ENB when EN rose pulled its bias diode down
   by about 0.4 V, and 4 nA took microseconds to restore it, so the off comparator missed the next fall
   at ss_cold and ss_hot. The off comparator has no kick.

Divider lead moved the slow levels
   A top divider capacitor 30% over its ratio made both taps lead on fast edges and brought the fast
   on-level within 8 mV of the slow one at tt, but the lead also acts at 0.1 V/us, where it set EN at
   1.06 V in the idle bench, and it moved the slow on-level by 28 mV. The capacitor is back at 12% over
   its ratio.

On-level spread over process and temperature
   The first cut's VREF was an lvt VGS (0.358 V at tt) on a PTAT drop (0.158 V) that was too small to
   cancel its slope. On the slow ramp of ``ldu1_levels`` (schematic, tt corner models at 0, 27 and 70 C
   and the ss and ff models at 27 C) the process moved the on-level by +89 and -83 mV and temperature by
   +41 and -63 mV, so ss_cold gave no enable up to 1.25 V. VREF is now a fractional bandgap:
   VBE of a vertical PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40, 0.559 V at 10 nA and tt, within 4 mV over
   ss and ff, -2.33 mV/K) through a 0.40 divider, plus six core units of PTAT current into the divider's
   4 Mohm. VREF at 1.1 V is 0.502 to 0.506 V over the five corners, and ``v_on`` is 1.112 to 1.130 V.

Mirror ratio drifted with process
   A single 3.2 um wide device for the 3 x copy gave a ratio of 2.84 at tt, 3.12 at ss_cold and 2.65 at
   ff_hot, which moved VREF by +32 and -30 mV. Every copy of the core current is now a whole number of
   0.84/2.24 um units, and VREF stays within 4 mV over the corners.

Kick starved the comparators at start-up
   With 0.42/2 um tail devices, each comparator's bias node carried about 140 fF of gate and charged
   from 4.6 nA, so on a 1 V/us rise from 0 V the off comparator never released RESET within 3 us
   (tt). The bias diode now takes one core unit and the tails are 0.5 um long.

Reference not ready within 1 us (open)
   The reference settles 1.1 to 1.9 us after VRECT passes 0.8 V on the 1 us ramp (``ready_us`` of
   ``ldu1_startup``, five corners, schematic), against 1 us. The kick drives VREF to 0.65 to 0.87 V and
   VREF then settles with the core's poles (about 0.3 us each at 11 nA) and its own 4 Mohm node. On a
   1 V/us rise from 0 V the first enable comes 0.24 to 0.33 V above the slow on-level (``first_on_error``).
   A 10 fF or 5 fF capacitor from VRECT to PBIAS made the overshoot larger. Twice the VREF branch current
   halved the node's time constant but raised the peak.

Fast levels with the bandgap reference (open)
   With the comparators armed and the first cut's reference, ``on_fast_error`` was 69 to 76 mV and
   ``off_fast_error`` 67 to 85 mV at tt, ff_cold and ff_hot (ss_cold and ss_hot gave no slow on-level).
   With the bandgap reference they are 167 to 179 mV and 83 to 151 mV at the five corners. The drain
   junctions of the six VREF copies sit in the VRECT well and push about 3 nA into VREF's 4 Mohm at
   1 V/us, VREF moves 120 mV per volt of VRECT, which makes the on tap meet it later by a factor of
   three, and the 11 nA comparator bias diodes slowed the on path to about 110 ns. Arming the tails at
   3.5 x instead of 2 x brought the on path to 82 ns but LDU1 alone to 346 nA at 1.1 V, which leaves
   no room in the 400 nW idle budget.
   The lvt EN driver of the next entry was tried for these rows too. It took 9 mV off the worst ``off_fast_error``
   (0.141 V at ss_cold), since EN now falls as soon as the latch resets, and it left ``on_fast_error``
   at 0.171 to 0.184 V, because the on path's delay lies in the comparator and not in the driver.
   A MIM capacitor from VREF to VSS was tried next, to hold VREF against the junction current on a fast
   edge (``ldu1_levels`` and ``ldu1_startup`` at tt, ``signoff sim`` on a copy, schematic). With 0.2 pF
   both fast errors met their rows (``on_fast_error`` 0.066 V, ``off_fast_error`` 0.051 V), but
   ``ready_us`` rose from 1.18 to 4.08 us and the first 1 V/us rise from 0 V gave no enable within
   the bench's window. With 60 fF ``on_fast_error`` was 0.104 V, ``off_fast_error`` 0.085 V and
   ``first_on_error`` 0.323 V as before, and ``ready_us`` rose to 2.81 us. Neither is kept, because
   each moves the miss from the fast levels to the reference's ready time (``ldu1_ready``, at most
   1 us), which also delays the pump's start in the whole circuit, and the 60 fF version still misses
   at tt.

EN held on a fast fall at ss_cold
   In the model bench's pump deck at ss_cold, with the VCO and pump running and VRECT falling at 0.3 V/us
   from 0.89 V to 0.6 V, the off comparator reset the latch near 0.71 V, but EN stayed at the latch's
   local rail and only followed it down (0.635 V with VRECT at 0.6 V). The rail lags VRECT by its 0.1 us
   RC, and the EN driver pair (XMD1 and XMD4) were regular-threshold devices, which cannot switch EN
   with 0.7 V across them at 0 C. Both are now lvt, XMD1 at the lvt pfet's least length of 0.35 um. In
   a copy of the same deck EN then fell at 0.70 V. ``ldu1_levels`` (``signoff sim``, five corners,
   schematic) moved the slow levels by at most 1.3 mV, and ``off_fast_error`` went from 0.150 to 0.141 V
   at ss_cold, 0.109 to 0.100 V at ss_hot, 0.118 to 0.108 V at tt, 0.117 to 0.109 V at ff_cold and 0.086
   to 0.084 V at ff_hot. ``idle`` at tt stayed at 352.9 nW and ``ldu1_startup`` changed by under 10 ns.

On-level mismatch (open)
   Three designs were run with 12 mismatch seeds at tt on the slow ramp (schematic, the same ``.option
   seed`` numbers that ``signoff sim`` uses):

   #. First cut, lvt CTAT device: sigma about 120 mV, 3 of 12 with no enable by 1.25 V (30 samples in
      ``ldu1_levels``: 20 from 0.93 to 1.23 V and 10 above 1.25 V). Matching one group at a time showed
      the reference mirrors alone at about 120 mV, the comparator at 37 mV, the PTAT pair at 28 mV and
      the CTAT device at 11 mV.
   #. Bandgap reference with 1.9 um2 weak-inversion mirror units: sigma 117 mV, VREF sigma 58 mV, 5 of 12
      with no enable by 1.25 V. The PTAT part (0.28 V) carries every mirror error in full.
   #. The same with 7.5 um2 units (1.68/4.48 um): sigma 79 mV, VREF sigma 34 mV, but VREF was still
      0.36 V high 1 us after VRECT passed 0.8 V and had not settled by 5 us.

   The bandgap reference as committed, 30 samples in ``ldu1_levels`` at tt (schematic): 12 samples
   enable at 1.040 to 1.212 V and 18 give no enable by the end of the 1.25 V slow ramp.

   A weak-inversion mirror's error is its threshold offset over n kT/q, so the units would need tens
   of um2 or 0.1 V of poly degeneration each to reach the 2% the window needs, and either puts the
   core's poles at microseconds at 11 nA. Meeting both the window and the 1 us ready time needs several
   times the core current, which the idle budget does not have.

Enable during the reference's start-up dip (open)
   On a first rise of about 0.1 V/us (0 to 1.05 V in 10 us, tt, schematic) LDU1 set EN at 0.85 V. The
   start-up kick drives VREF to 0.45 V by 7 us while the core's NBIAS is still at 0.2 V, the kick clears
   on VREF, and VREF then falls to 0.28 V until the core current catches up near 10 us. NRDY had
   already cleared, so the on comparator saw the 5/11 tap above VREF and set the latch. The 1 us and
   100 us ramps of the start-up row miss it. ``ldu1_startup`` now carries a 10 us ramp as its own row
   (``startup_ramp_10us``, one enable at tt), and the idle bench reaches its reset state from a settled
   reference. The fix needs a ready flag that follows the core current rather than VREF, or a kick
   that releases on the core's own state without the overshoot described above.

Start-up feed against the dip after the kick
   The dip above comes from the order in which the core starts. The kick pulls PBIAS down, so the six
   VREF copies lift VREF past the clear level of XMCLR while NBIAS, which carries the large gate of the
   8 x device, is still near 0.2 V. When the kick clears, the core current falls back to what NBIAS
   supports and VREF follows it down. A start-up feed now charges NBIAS from VRECT through 15 Mohm and
   two lvt switches once VRECT passes about 0.4 V (tt) to 0.6 V (ss_cold), so the core is close to its
   operating point when the kick fires and VREF settles from above. A small PBIAS copy opens the feed as
   soon as the P side carries current. The middle node of the two switches is grounded while the feed is
   off, which leaves the lower switch reverse-biased. The not-ready pull-up XMP7 is now 3 um long
   instead of 6 um, which halves its gate on PBIAS and speeds the settling after the kick.

   The figures below are from ``signoff sim`` with ``--samples 0`` (schematic). Before the change,
   ``enables_10us`` was 1 at all five corners of ``ldu1_startup``.

   =======  ============  ===========  =============  ============  =============  ===========  ========
   Corner   enables_10us  enables_1us  enables_100us  v_enable (V)  ready_us (us)  before (us)  v_on (V)
   =======  ============  ===========  =============  ============  =============  ===========  ========
   tt       0             0            0              1.126         1.18           1.11         1.123
   ss_cold  0             0            0              1.130         1.15           1.15         1.121
   ss_hot   0             0            0              1.134         1.81           1.85         1.130
   ff_cold  0             0            0              1.116         1.14           1.91         1.113
   ff_hot   0             0            0              1.127         0.93           1.82         1.125
   =======  ============  ===========  =============  ============  =============  ===========  ========

   ``v_on`` is from ``ldu1_levels``, and ``before`` is ``ready_us`` of the design before the change.
   ``idle`` gives 352.9 nW at tt against 350.6 nW before, and the difference comes from the shorter XMP7.
   ``ldu1_ready`` stays open at four corners. The extra gates on NBIAS and PBIAS cost a few mV in
   ``ldu1_levels``: ``on_fast_error`` is 0.172 to 0.183 V and ``off_fast_error`` 0.086 to 0.150 V at the
   five corners. ``first_on_error`` at ff_hot rose from 0.244 V to 0.310 V, and is 0.313 to 0.327 V at
   the other corners.

   Copies of the configured ``ldu1_startup`` deck with the 10 us rise changed to 3, 6 and 20 us gave
   no enable at the five corners. The design before the change enabled on the 3 and 6 us rises at
   ss_cold and ff_hot, and a feed through 20 Mohm still enabled on them at ss_cold.

   These versions failed on the way. Each was run at the corner named in a copy of the start-up deck
   without signoff's ngspice settings, whose figures differ slightly from those of ``signoff sim``.

   #. A ready flag that compares an NBIAS copy with a PBIAS copy. Near the operating point the two
      differ by a nanoamp or less, so the flag moved slowly, released while the on comparator's output
      was still high, and EN came on the 10 us ramp at ff_cold and ff_hot.
   #. A feed through one lvt switch. Its leakage at ff_hot raised VREF by about 20 mV. A 2 um long
      switch leaked less but was too weak at ss_cold, and EN came there on the 10 us ramp.
   #. The feed resistors on the NBIAS side. Their parasitics slowed the core, and ``ready_fast_us``
      rose to 2.6 to 2.9 us at tt.
   #. A feed coupled from VRECT through a capacitor. It had no leakage, but on the 1 us ramp it drove
      NBIAS past its final value and ``ready_fast_us`` rose to about 2.3 us at tt.
   #. The feed alone, with the kick removed. PBIAS follows VRECT up through its gates and came down
      slowly through the degenerated 8 x device, and EN came on the 1 us ramp at tt.
   #. A full PBIAS unit (0.84/2.24 um) as the release device cost about 0.3 us of ready time at tt,
      because every gate on PBIAS slows the settling after the kick. A 0.42/0.5 um device released the
      feed too early at ff_hot, and EN came on the 10 us ramp. The committed device is 0.42/1 um.

   Not run: ``ldu1_levels`` with 30 mismatch samples, the system bench, the discontinuous-mode runs and
   the crossings. A restart shortly after VRECT collapses was not simulated. FEED_OFF can then be left
   near a diode drop above ground, with only the leakage of XMFEEDLEAK to pull it down, so the feed
   would start later on such a restart.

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

Resting pump drained the storage at ff_hot
   At ff_hot and -14 dBm LDU1 cycles EN, and the clock rests for about half of every cycle. Held 20 mV
   under the closing level, the storage gained -5.4 nA over four EN cycles (``storage_balance_ff_hot``,
   commit cb0c67f), so a 100 nF storage would settle under the closing level and the MCU get no burst. With
   the clock at rest the pump carried 213 nA back from a 2.93 V storage into VRECT at 0.8 V (DC trial
   deck, schematic), against 2.7 nA at tt. About 64 nA of it went through the well pairs. A 0.42 um lvt
   pfet at L 0.35 um leaks 64 nA at ff_hot with its gate on its source, as much as a 1 um device, because
   of its narrow-width threshold. The pairs are now 0.5 um long, which leaves 157 nA, all of it the
   diodes. The pump's output from VRECT 1.0 V into 2.95 V moved by -1% at tt and ss_cold and +2% at
   ff_hot (trial deck of the VCO and pump), and ``storage_balance_ff_hot`` read +50.6 nA (commit
   1e3e842). Narrower diodes were not taken. A 2 um diode still leaks 115 nA against 149 nA at 4 um,
   and the pump's output at tt fell by 7% in a trial deck of the VCO and pump with 2 um diodes.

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

Early closure after a dip below the working range
   In one of 30 mismatch samples at tt, LDU2 closed the switch at 1.93 V on the way back up after the
   storage had dipped to 1.5 V, below LDU2's 1.6 V working range. REF sags there while ready stays
   latched, and it comes back from below. The levels bench reads such an early closure as the fast
   closing level. This was closed later, as the entry on the early closure after a dip describes.

Missing clock stop read as a margin
   ``ldu2_levels`` set the stop level to 3.6 V when STOP never asserted, so ``stop_margin`` passed on a
   missing stop, although STOP is all that bounds the storage at -5 dBm. A missing stop now prints
   9.99 V and a margin of -9.99 V. With the latch's stop input tied to VSS in a copy
   (``tests/faults/stop_tied_low.patch``), the row ``ldu2_stop`` read 9.99 V at all five corners.

Storage drained before LDU2 was ready
   From an empty storage, with VRECT held at 0.96 V and the VCO and pump running (a trial deck of the
   second half alone, tt), the storage rose to 2.32 V and fell back to 2.03 V within 4 us. LDU2 drew
   2.7 uA on average and up to 5.9 uA there, against 1.5 uA from the pump. Until the reference is
   ready REF is held at the storage, so the comparator inputs sit at the rail and the close and stop
   outputs floated at 1.1 to 1.5 V into the latch's unstarved 5 V inverters. LDU2 alone, charged
   through 4 Mohm from 3.6 V, stalled at 1.92 V for the same reason. The comparator outputs are now held
   low until ready, the stop input inverter is starved to 40 nA, and the open input inverter is gone
   (the open comparator's inverted output resets the latch).

Ready came late and REF settled for tens of us
   In the same trial ready came only at 2.75 V, REF then settled from 2.7 V over about 20 us and the
   first closure came at 3.9 V with no clock stop. On the levels bench at tt, REF still moved from 0.96
   to 1.14 V during a 20 us hold at 2.2 V, stood at 1.33 V after a 1 V/us fall, and the climb from 2.2 V
   at 0.1 V/us closed at 3.37 V and reopened at 1.87 V with no stop by 3.6 V. The 20 Mohm degeneration
   resistors carry about 50 fF to their body at each end, which on a 1 V/us edge is several times the
   10 nA branch current, and S3 carried 80 fF to VSS. The degeneration resistors now sit over the
   storage well (body at VSTORE), each output pfet has its own 20 Mohm, PG is coupled to VSTORE by
   100 fF and BIASN carries 0.5 pF. REF stays within 1.15 to 1.24 V over the whole levels bench at tt.

Comparators too slow for a burst
   A mirror-loaded first stage lets FIRST swing to the rail, and the comparator at 170 nA reopened the
   switch about 150 mV late on a 1 V/us fall. The first stage now has diode loads with a bleed of an
   eighth of the tail, and while the switch is closed a mirror of the REF-side diode lifts the open
   comparator's output directly, against half of its 330 nA boosted tail. The close comparator still
   closes about 0.2 V late at +0.3 V/us (3.10 V against 2.89 V slow, tt).

Compensation off by one percent
   The capacitive ratios of the ladder, measured from the 1 V/us falls at tt, were 0.6454 at the open
   tap and 0.3906 at the close tap against resistive ratios of 0.6548 and 0.3962, so each fast edge left
   a tap error that decayed with the ladder's 25 us. The capacitors are sized from the measured ratios
   (open 0.6567 against 0.6505 before the last trim, then 708 fF).

Reopening in the closing sag
   Closing into the 20 pF MCU decoupling sags the 10 pF storage by 0.6 V and the 1 kohm source refills
   it within tens of ns. With the boosted sink switched together with the tail, the open comparator
   fired in that recovery and the switch reopened at once. The boosted sink now follows BOOST through
   5 Mohm and 50 fF.

Levels read across a 100 ns step
   With a 100 ns step limit the fast openings moved by up to 0.1 V between solver settings; a 5 ns run of
   the same climb at tt opened at 1.66 V where the 100 ns run read 1.74 to 1.83 V. The levels bench holds
   the step short with 10 ns corners on an unconnected node through each 1 V/us fall.

Early closure after a dip, closed
   The ready flag is no longer latched, so LDU2 reports not ready while the storage is below its working
   range, holds REF up and settles it from above on the way back. With the reference's new PSRR, a
   1 V/us fall no longer upsets the ready comparison. The levels bench runs the dip to 1.2 V and the
   return from 1.5 V in every sample (``dip_closes``, ``back_closes``).

LDU2 current (open)
   On the levels bench the open, closed and stopped states draw 228, 713 and 699 nA at tt, 388, 1188 and
   1167 nA at ff_hot, with a highest 1 us mean of about 5 uA at either. The closed state drew 2.0 uA at
   ff_hot in the first cut. The open state is above the 150 nA budget because the reference has four
   20 Mohm branches more than before and the comparators carry bleeds and a second-stage sink.

   A trial deck of ``ldu2_levels`` with a meter in each block's supply split the current at tt into
   53 nA for the reference, 32 nA for the ladder and 62, 24 and 48 nA for the close, open and stop
   comparators while the switch is open. With the switch closed the boosted open comparator draws
   480 of the 725 nA. At ff_hot the comparators draw about twice their tt current (130 nA for the
   close comparator, 780 nA for the boosted open comparator), while the reference grows by only a
   third. Their tails and sinks are 1 um long against the 8 um of the reference diode XN1, so their
   ratio to it moves with the corner. The highest 1 us mean comes at the stop, where the latch drew
   6.8 uA at ss_cold because UNDER falls on its starved pull-down and the unstarved STOP gate
   conducts from rail to rail for about 0.5 us.

   The attempts below were run with ``signoff sim signoff/gotjoule.toml ldu2_levels --samples 0`` at
   all five corners (schematic) and compared with the unchanged circuits at the same corners.
   ``ldu2_startup`` was run only for the fourth, and the whole-circuit bench for none. None is kept.

   #. STOP and STOPB gates starved to 40 nA like UNDER. The highest 1 us mean fell to 1.31 to
      2.66 uA at all five corners. STOP then fell over about 1 us, and at tt the fast opening was lost
      and the second burst did not close (``v_close_second`` 9.99 V). Not kept, since those rows are
      met without the change.
   #. Stop input inverter unstarved, so UNDER follows OVER within ns. The highest 1 us mean read 4.58
      to 7.02 uA, higher at tt (7.02 against 5.69 uA), and at tt the opening after the climb and the
      second opening came at 1.598 and 1.597 V, below 1.6 V. Not kept.
   #. Open comparator's boosted tail, sinks and bleed cut to a quarter (90 nA instead of 330 nA), and
      the close comparator at its 10 nA idle tail while the switch is closed (EXTRA on SWN). The
      closed current fell to 220 to 566 nA and the stopped current to 207 to 541 nA, still above
      500 nA at ff_cold and ff_hot. The fast openings and the opening after the climb were lost at
      four corners, the dip to 1.2 V read a closure at all five, and at ss_cold the rise from empty
      closed at 0.83 V. Not kept.
   #. Stop comparator at its 10 nA idle tail while the switch is open (EXTRA on BOOST). The open
      current fell to 197, 130, 159, 289 and 327 nA at tt, ss_cold, ss_hot, ff_cold and ff_hot, still
      above 150 nA at four corners. No row of ``ldu2_levels`` met before was lost at the corners, the
      second opening came within 1.6 to 1.8 V at all five corners (1.641 V at ff_hot, 1.730 V at
      ff_cold), and ``ldu2_startup`` read the same to 1 mV. In 12 mismatch samples at tt
      (``--corner tt --samples 12``, same seeds as the unchanged circuits) one sample closed the switch
      in the dip to 1.2 V, against none before, 5 samples had no stop by 3.6 V against 4, and 4 second
      closings and 4 second openings fell outside their windows against 2 and 1. Not kept, because the
      dip row over mismatch is met without it.

   We have not tried a shorter reference diode or comparator bias devices as long as XN1, which would
   make the comparator currents track the reference over the corners. The ladder and the reference
   alone draw 108 nA at ff_hot, so the 150 nA row also needs fewer reference branches or a longer
   ladder.

Fast openings at the corners
   At ss_cold the opening on a 1 V/us fall came only below 1.5 V (the bench reads 0) on the rise from
   empty, the fast cycle and the second burst, and the rise from empty closed at 3.36 V. At ff_hot the
   climb from 2.2 V reopened at 1.57 V. Attempts that ended there: a 30 fF lead capacitor on FIRST
   (false closures on the 0.3 V/us return from 1.5 V), a 5 Mohm filter on the reset (openings 60 mV
   later), the fast path without its switch and at twice the size (2 uA open at ff_hot), and the fast
   path with no boosted second-stage sink (early closures on the return).
   A lead branch on the open comparator's gate later brought every fast opening into its window (see
   the fast openings and the step limit below).

Closing level below the started state
   On the quasi-static ramp of ``ldu2_startup`` the switch closed at 2.866 V at tt, 2.845 V at ss_cold
   and 2.957 V at ff_cold, and the slow ramp of ``ldu2_levels`` closed at 2.784 V at ss_hot. A storage
   settled at 2.9 V therefore closed the switch 0.2 us into the whole-circuit run at tt, before the
   pump had run. Moving the close tap alone was not enough, because the static level spread by about
   0.2 V over the corners and the fast closings would have gone above 3.25 V. A trial deck with a
   2 mV/us ramp found two causes of the spread. The close comparator tripped with its tap 18 mV (tt) to
   29 mV (ss_hot) below REF, because the second-stage sink copied the tail but not the bleed on FIRST.
   REF itself ran from 1.153 V at ss_hot to 1.217 V at ff_cold, because the K = 8 device of the core
   loop was 2 um long against 8 um for XN1. At 8 um the order turned over (1.186 V at ff_hot to
   1.248 V at ss_cold), and at 4 um REF stays within 1.185 to 1.211 V. The sink now carries twice the
   bleed while EXTRA is high (the close and stop comparators), the K = 8 device is 16/4 um, the close tap
   is at 0.3977 of the ladder and the stop tap at 0.3811. The open comparator keeps its old balance,
   since it runs with EXTRA low. ``ldu2_startup`` now closes on the quasi-static ramp at 2.947 V
   (ff_hot) to 3.023 V (ss_cold), and the slow ramp of ``ldu2_levels`` closes at 2.960 V (ff_hot) to
   3.035 V (ss_cold) with the stop 0.154 to 0.166 V above. The whole-circuit bench was not run on
   this change, so the missing early closure there is not yet shown. The open-state current at
   ss_cold went from 143 to 152 nA, over the 150 nA row, most likely because REF and the currents
   mirrored from BIASN are about 2 % higher there.

Close comparator late on a fast rise
   On a 0.3 V/us rise from 2.6 V at tt (trial deck) the close tap crossed REF at 2.98 V, but the
   switch closed only at 3.13 V. At 40 nA the second stage needs about 0.7 us to lift SECOND from about
   0.8 V to the buffer threshold, which sits near VSTORE less 0.8 V. The close tap's capacitive divider
   is now 0.10 above its resistive ratio, so the tap leads a fast rise by a tenth of the rise and the
   lead dies away with the ladder's time constant. In trials on the old reference, with close taps of
   0.3810 and 0.3825, this brought the fast closing level of ``ldu2_levels`` at tt from 3.311 to
   3.221 V. The return from 1.5 V to 2.6 V still gives no closure at any corner. A weak nfet from
   VSTORE, switched by EXTRA, that holds SECOND about a threshold below VSTORE (0.42/1 um) brought the
   fast level at tt from 3.101 to 3.032 V, but the fast openings and second bursts then failed at tt,
   ss_hot and ff_hot, which may be the sensitivity described below. The same nfet at 1/0.5 um in all
   three comparators lowered the static level by 60 mV at ff_hot, and no closure of the levels bench
   was read. Neither clamp is kept.

Closing level from an empty storage (open)
   On the rise from empty at 20 mV/us ``ldu2_levels`` still closes late, at 3.435 V at ss_cold and
   3.293 V at ss_hot (3.363 and 3.192 V before, when every level at ss_hot sat about 0.1 V lower). The reference reports ready late (2.18 V at tt and 2.55 V at ss_cold on a trial deck), and
   REF then settles from above for tens of microseconds. Until ready the start-up pulls PG down, and
   PG climbs back with only the current of the degenerated diode XP2, against XCP and the gates of six
   10 um2 pfets. A 10 Mohm start-up resistor (XRK) brought the ss_hot level to 3.231 V and the ss_cold
   level to 3.349 V, but in the same run the second-burst opening and the opening after the rise from
   empty at ff_hot fell below 1.6 V. Output and mirror pfets 4 um long instead of 10 um
   brought the ss_cold level to 3.316 V, but moved the static level at ff_cold and ff_hot up to about
   3.2 V. Neither is kept. The fast closing level at ss_cold (3.281 V) is also above 3.25 V. That
   burst follows the dip to 1.5 V, below LDU2's working range, and whether REF had settled by then was
   not checked.

   At the converged step, with the open lead at 160 fF, we tried the start-up of the reference (trial
   netlists, schematic). PG carries 100 fF to VSTORE, which it must recover after ready. With XCP at
   50 fF the rise from empty closed at 3.330 V at ss_cold and 3.193 V at ss_hot (3.416 and 3.269 V
   before), and at 25 fF at 3.287 V at ss_cold. XCP at 50 fF with XRK at 10 Mohm closed at 2.937 to
   3.249 V over the five corners, but the highest 1 us mean current at ff_hot rose from 4.80 to
   5.00 uA, over its 5 uA row. XCP at 25 fF with XRK at 10 Mohm closed at 3.211 V at ss_cold, but the
   opening after that rise fell to 1.581 V there, because the lead had been sized while REF still sat
   high on that fall. With a 194 fF lead the same pair met every opening and closing row at all five
   corners but read 5.03 and 5.00 uA at ff_hot and ff_cold. With the 175 fF lead the trial netlists
   met every row that was met before at all five corners, closing from empty at 2.931 to 3.209 V and
   opening after it at 1.605 V at ss_cold, with 4.98 uA at ff_hot. The same circuit run by
   ``signoff sim`` from the project read 5.48 uA at ff_hot, and 5.38 uA at tt against 5.91 uA in the
   trial, so the peak figure moves by about 0.5 uA with the order of the netlist alone. Since the run of
   record loses the ff_hot peak row, the reference change was not kept, and the rise from empty still
   closes at 3.415 V at ss_cold and 3.267 V at ss_hot.

Fast openings move with small changes
   The fast openings at tt, ss_hot and ff_hot come 0.07 to 0.17 us before the bench's 1 V/us fall
   ends at 1.6 V. With the stop tap 0.5 % lower (0.3792 instead of 0.3811), ``v_open_fast`` read
   1.808 V at tt and no opening at ss_hot and ff_hot, and with the 10 Mohm start-up resistor above
   ``v_open_second`` read 1.528 V at ff_hot. In the kept state every fast and second-burst opening is
   within 1.6 to 1.8 V. At ss_cold the fast, second-burst and from-empty openings now come at 1.734,
   1.714 and 1.794 V, the second burst closes at 3.238 V, and the dip to 1.2 V at ss_hot no longer
   closes the switch. The opening after the rise from empty at ff_hot reads 1.528 V (1.650 V before),
   and this is not mended.

Level spread over mismatch samples (open)
   In 30 mismatch samples of ``ldu2_levels`` at tt the slow closing level runs from 2.671 V to no
   closure by 3.6 V. It is below 2.9 V in 8 samples and outside 2.75 to 3.25 V in 11, and the stop
   comes below the close in 14. The same run before the changes above gave 10, 9 and 9 such samples,
   and also 3 dip and 2 return closures, which are now gone. In sample 14 the fast opening was not found in
   its window, so signoff reported every mismatch row of the bench as not measured. The likely cause
   is the comparators' second stage, whose 0.25 um2 pfet diodes and mirrors and 0.5 um2 tail and sink
   mirrors run in weak inversion, where a few mV of threshold offset move a current by tens of percent.
   Four times the area (pfets 1/1 um, nfet mirrors at L 2 um) made the fast closing level 0.18 V
   later at tt and lost every fast opening at all five corners, so it is not kept.

   Two more attempts were run through ``ldu2_levels`` with ``--samples 0`` at all five corners
   (schematic). Neither looked good enough there for a mismatch run.

   #. 5 Mohm of poly source degeneration on every unit pfet of the diode loads, the second stage and
      the fast path (about 40 mV at 40 nA of tail), which should halve the effect of their threshold
      offsets on the trip point. The slow stop rose by 18 to 36 mV and the closing after the climb by
      68 to 82 mV, the fast closing came 0.10 to 0.12 V later (3.258 V at tt, 3.341 V at ss_hot), the
      fast openings were lost at ss_cold and ss_hot, and the dip to 1.2 V read a closure at four
      corners. Not kept.
   #. Tail and second-stage sink mirrors (XT1, XT4, XM6, XM9) at L 2 um and twice the width, four
      times the area at the same ratio. With the tails closer in length to XN1, the closed current at
      ff_hot fell from 1184 to 1095 nA, but the open current at ss_cold rose from 149 to 156 nA, over
      its row. The fast closing at ss_hot came at 3.251 V, the fast opening was lost at ss_hot and
      came at 1.808 V at tt, the second burst at ss_hot did not close, and the rise from empty at
      ss_cold gave no stop by 3.6 V. Not kept.

   For comparison, 12 samples of the unchanged circuits at tt gave 3 closings outside 2.75 to 3.25 V,
   6 stops below their own closing and 4 with no stop by 3.6 V.

Clock stop only 0.15 V above the close
   With the stop tap at 0.3811 of the ladder the slow stop came at 3.114 V (ff_hot) to 3.201 V
   (ss_cold), about 0.15 V above the closing level instead of 0.3 V, and 14 of 30 mismatch samples at
   tt stopped below their own closing level. On the second burst the stop came 0.13 to 0.22 V above
   the slow one, and not at all by 3.5 V at ss_cold and ss_hot, because nothing made up for the stop
   comparator's delay of about 0.7 us at 40 nA. The stop tap is now at 0.3643 and the release tap
   0.47 % above it, while the close and open taps keep their ratios. On the slow ramp the stop is at
   3.303 V at tt and 3.257 to 3.345 V over the corners, and it releases 0.12 to 0.17 V lower. The
   closing level there moved by at most 5 mV and the opening level by at most 4 mV, and the quasi-static
   ramp of ``ldu2_startup`` closes where it did and still stops at every corner. The highest 1 us mean
   current on the slow ramp comes at the stop, where the latch's stop gate crosses over slowly, and it
   grew with the higher level from 4.3 to 5.9 uA to 5.0 to 7.3 uA. The whole-circuit bench was not run
   on this change.

Stop lead
   We first led the stop and release taps themselves, with about 73 fF across the upper leg and only the
   poly below, which gave a time constant of about 3.7 us. The release tap under the close tap was then
   no longer stiff, and the slow closing and opening levels at tt moved by -14 and +20 mV. The lead now
   has a branch of its own, 15 Mohm from the stop tap to the comparator gate and 55 fF from VSTORE onto
   the gate, and XC1 is 22 fF short of the stop tap's ratio, so the ladder takes no net charge on a
   steady ramp. Halving the close tap's capacitors as well, to hold its time constant against the
   longer XR3, moved the fast openings (1.799 V after the 0.1 V/us climb at tt, 1.702 V before), so
   they keep their size. With the branch on the release tap as well, the opening after the climb was
   lost at ss_cold, so the release tap drives the gate directly. The table gives the stop levels of
   ``ldu2_levels`` (V).

   ========  =====  ============  =====  ==========
   Corner    Slow   Second burst  Climb  From empty
   ========  =====  ============  =====  ==========
   tt        3.303  3.349         3.298  3.374
   ss_cold   3.345  3.426         3.364  3.594
   ss_hot    3.302  3.387         3.311  3.479
   ff_cold   3.291  3.272         3.319  3.316
   ff_hot    3.257  3.242         3.291  3.279
   ========  =====  ============  =====  ==========

   The second burst now rises to 3.6 V, so a stop anywhere under its 3.6 V row is read. From empty, the
   stop at ss_cold and ss_hot still comes 0.18 to 0.25 V above the slow one, since REF settles from
   above there (see the closing level from an empty storage), and at ss_cold it is within 6 mV of 3.6 V.

Step limit of the levels bench
   ``ldu2_levels`` ran with a 100 ns step limit and with pulse guides meant to set a corner every 10 ns
   through each 1 V/us fall. A pulse with no flat top, whose period is its rise plus its fall, sets its
   corners only once in ngspice 45, so the run took 100 ns steps through every fall. We ran copies of the
   deck at tt and ff_hot with the limit at 100, 20, 10 and 5 ns, which took 14, 50, 92 and 179 CPU
   seconds at tt and 14, 48, 98 and 200 s at ff_hot. From 10 to 5 ns no printed level moved by more than
   2 mV. From 20 to 10 ns the opening after the climb at ff_hot moved by 8.5 mV and the second-burst stop
   by 5.9 mV, while at tt every level agreed within 5 mV. The slow ramp and the rise from empty read
   within 2 mV of the 5 ns run even at 100 ns, but the climb closed 14 mV low at ff_hot, and at tt every
   fast opening was read inside its fall (1.708 to 1.786 V), where the converged runs open only after
   the fall has ended, at 1.38 to 1.62 V on the storage. The bench keeps the 100 ns limit outside the
   fast segments, and its guides now have a flat top and set corners every 10 ns through each fall and
   every 40 ns on the climb and the burst rises. It reads every level within 3.8 mV of the 5 ns run at tt
   and ff_hot in 31 CPU seconds at tt, against 92 s for a 10 ns limit everywhere, and halving both the
   guide spacings and the limit moved no level by more than 1.6 mV at ff_hot.

   At this step the circuit as it stood met none of the fast-opening rows (``signoff sim`` at the five
   corners, schematic). The first-burst opening, the opening after the rise from empty and, at tt and
   the ss corners, the climb and second-burst openings came after their falls had ended. At ff_cold
   and ff_hot the climb and second-burst openings read 1.534 and 1.532 V, and 1.532 and 1.524 V. Since
   the first burst did not open, the second burst had no closing. At tt the switch opened after the
   fall from the rise from empty at about 1.4 V, just after the dip window begins, so ``dip_closes``
   read 1 there, and it also read 1 at ss_hot.

Fast openings depend on the step limit
   With the maximum step of ``ldu2_levels`` cut from 100 ns to 10 ns (a copy of the deck, not kept), the
   ladder as it was before the stop moved gave no opening inside any 1 V/us fall at tt and ss_hot. At
   ff_hot the climb and second-burst openings read 1.528 and 1.526 V instead of 1.647 and 1.663 V, and
   the first burst and the fall after the rise from empty did not open. The 10 ns corners hold the step
   short only during the falls, so the difference is built up before them. With the 100 ns limit the
   new ladder loses the first-burst and second-burst openings at ff_hot, and with them the second
   burst's closing. It reads 1.522 V after the climb at ff_hot and 1.810 V on the second burst at
   ff_cold. Two trials with XCL about 10 % smaller and larger moved the fast openings at other corners
   by up to 0.1 V and out of their window. At 10 ns the kept ladder gives the same stops within 0.01 V
   at tt and ff_hot, on the slow ramp, the climb, the second burst and the rise from empty, and its fast
   openings are those of the old ladder. The fast openings of the bench are therefore not yet a measure
   of the design, and the open comparator needs a faster path or a lead of its own.

   At the converged step the switch opened 276 to 357 ns after the open tap crossed REF at tt and 382
   to 446 ns after it at ss_cold (copies of the deck with added measures), and the tap crossed at 1.72
   to 1.85 V of the source. The boosted tail carried only about 140 nA at 1.8 V instead of 330 nA, since
   each boosted mirror device fell from 101 to 69 nA during the fall at tt. Three changes were tried at
   this step (trial netlists, schematic). With the fast path at twice its size (four XQ1 devices, XQ4
   doubled, wider switches) the delays at tt and ss_cold changed by at most 13 ns, and at ff_hot the
   climb and second-burst openings went from 1.532 and 1.524 V to 1.561 and 1.554 V. No opening came into
   its window at tt or ss_cold, and at ss_cold the rise from empty lost its stop, so it was not kept.
   The nfet switch XQ2 can lift OUTB only to about a threshold below BOOST, so we replaced it by a pfet
   at the source of XQ1 driven by SWN through a new port. At tt and ss_cold the delays fell by 4 to
   26 ns only and no opening came into its window, so the fast path is not what sets the delay, and
   this was not kept either. The third change went in. The open comparator's gate now sits behind
   3 Mohm from the open tap, with a capacitor from VSTORE onto the gate, as the stop comparator's lead.
   With 194 fF every opening of the bench came within its window at all five corners, from 1.692 V
   (ff_hot, after the rise from empty) to 1.800 V (ss_cold, the same fall), and with 160 fF from 1.654
   to 1.757 V. At 175 fF (``signoff sim``, five corners) the fast, second-burst, climb and from-empty
   openings lie between 1.670 and 1.778 V, the second burst closes at 3.004 to 3.245 V and stops 0.218
   to 0.242 V above, and ``dip_closes`` reads 0 at every corner. No row of the bench that was met at
   the converged step was lost. The branch's current also reaches the ladder, so the opening on the
   20 mV/us fall is 30 to 46 mV higher, at 1.740 to 1.763 V. ``ldu2_startup`` meets every row at all
   five corners and closes on the quasi-static ramp at 2.948 to 3.023 V. The whole-circuit bench, the
   model's tables and the mismatch samples were not run on this change.

Stop level over mismatch samples (open)
   In 30 mismatch samples at tt the slow stop now runs from 2.966 V to no stop by 3.6 V, which is the
   case in 7 samples (2 before the stop moved). The stop comes below the closing level in 11 samples
   (14 before), and 7 slow closings lie outside 2.75 to 3.25 V (11 before). The two ladders draw
   different samples, since the stop lead adds devices, so the counts compare only roughly. The spread
   of about 0.3 V is that of the comparators' second stage, described under the level spread over
   mismatch samples, and with the stop at 3.3 V its upper tail now reaches past 3.6 V.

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

Sensitivity probe at its resolution
   At ss_cold the search found -18.0 dBm in the fresh-clone CI run of commit 1b4183e, against -18.25 dBm
   before. The -18.25 dBm probe's mean over its last 100 RF cycles read -0.32 mV from its start. Rerun by
   hand from that run's deck, it read the same with the pump's old 0.35 um well pairs and +0.83 mV with
   the first half's load of commit cb0c67f, which lacks the 0 V meter in series with the pump's VRECT pin
   that the model's idle table reads. The circuit is the same, so the probe's mean carries about 1 mV of
   numerical spread, and a probe within that of zero can fall either way. The row holds with 4 dB to
   spare, and the stretch row is met at -18.0 dBm.

Started state lost at the operating point
   In a fresh-clone CI run four of the five ``system`` corners stopped at once, because SWN was below
   1.0 V at t = 0. With the reservoir at 0 V the operating point failed its gmin and source stepping and
   fell back to a pseudo-transient, which ignores ``.ic`` and left the storage at 0.41 V (tt). Where it
   did converge, it could also pick LDU2's latch closed. The started state now lives in one include,
   ``benches/started_state.inc``, which also holds LDU2's latch open and its close comparator below its
   level. The operating point then converges by gmin stepping, and ``system`` fails every row when the
   storage or SWN did not start at 2.9 V.

Closure before the pump ran
   With the started state holding, the switch still closed 0.2 us into the tt run, from 2.9 V, before EN
   rose. LDU2's static closing level is 2.866 V at tt and 2.845 V at ss_cold (``ldu2_startup``
   ``v_close_static``), below the 2.9 V at which the started state leaves the storage, so a settled LDU2
   closes at once. At ff_cold, where it is 2.957 V, the run behaves as planned: EN at 1.457 us and
   1.475 V, closure at 2.374 us and 3.014 V, reopening at 1.690 V (14.3 CPU minutes).
   LDU2's closing level was then raised to 2.947 to 3.023 V static at the five corners (see the LDU2
   entries), and in the fresh-clone CI run the switch closes after EN at every corner, at 2.983 to
   3.158 V. The reopening now sits at 1.560 to 1.605 V, below 1.6 V at ss_cold and ss_hot, which stays
   open.

Operating point overflow at ff_cold
   With the open lead in LDU2's ladder, the ``system`` run at ff_cold printed "out of range for ^" from
   the body term of the new 3 Mohm resistor during the operating point's first direct iteration, and
   signoff then read the run as failed. ngspice recovered by gmin stepping, and its figures were those
   of a clean run. The whole-circuit decks now go straight to gmin stepping (``option noopiter``). A
   20 ns copy of the ff_cold deck then printed no error and gave the same operating point at every node.

Model
-----

Storage jumped while the switch was closed
   With the tt tables of a model-bench run on the characterisation branch (``signoff sim``, extracted
   core), the model's self-checks failed at -5 dBm: after the switch closed, VSTORE held
   for 6.4 us and then jumped from 2.80 to 3.89 V in one step, with STOP already high. Each of VSTORE
   and VOUT limited the step by its own current, and the closed switch's conductance (1/363 ohm) made
   either look as if no step could move it by more than 1 mV, so the step grew to its 10 us limit while
   the pair moved together. With the switch closed, the pair is now limited as one node with the
   storage's and the load's capacitance, and the clock-stop and opening levels are approached at the
   pair's slope. The checks then passed, and the started run gave 3.034 us and 3.083 V as before.

Model bench at ss_cold
   The model bench's pump deck stopped at ss_cold: with the VCO and pump running and VRECT falling at
   0.3 V/us, EN did not fall even at 0.6 V. The cause was LDU1's EN driver, described under "EN held on
   a fast fall at ss_cold" in the LDU1 entries. With the lvt driver EN fell, but the deck then found
   fewer than two clock edges in the 0.65 us window of its lowest row (0.89 V, 0.04 V above the
   off-level), where the clock ran at about 0.9 MHz against 5 MHz at 1.1 V. The lowest row now sits
   0.06 V above the off-level and holds each storage column for 3 us. The bench then ran at ss_cold
   (``signoff sim signoff/gotjoule.toml model --corner ss_cold``): closure at 4.906 us and 3.181 V.

Core table read on a ramp
   The core's table came from one VRECT sweep up and down at 0.78 V/us for each power, averaged over
   the two crossings of each level so that the charging of the core's capacitance would cancel. It did
   not cancel, since the stage nodes lag the sweep differently on the two sides. At ss_cold and -14 dBm
   the sweep read -1.5 uA at 1.1 V, where VRECT held at 1.1 V for 8 us gave 6.9 uA (trial decks made
   from the bench's own netlist). At ss_hot the model's reservoir therefore settled at 1.05 V at
   -14 dBm with the pump off, under the on-level, while the transistors' sensitivity search finds
   -18.25 dBm there. The table now comes from a staircase that holds each level for 0.45 us and reads
   the last 24 RF periods of it. A trial staircase at ss_cold read 6.80 uA at 1.1 V and -14 dBm after
   0.6 us, and within 3% of that after 0.4 us. At -18 dBm the 8 us hold was still rising at its end
   (0.34 uA), so the table is less certain there. VRECT is forced through 10 ohm instead of 100 ohm,
   so the clamp's 260 uA at 1.8 V moves the held level by under 3 mV. To keep the bench's CPU time
   within a third of the system bench's, the -22 dBm row of the core table and the 2.8 V column of the
   pump table were dropped.

Slow rise stepped past a late reference
   With the staircase table at ss_hot, the self-check of a slow rise failed: the reference was not
   ready when VRECT crossed the on-level. The check held the field 0.1 dB under the model's own
   sensitivity and then stepped to the least tabulated power that lifts VRECT (-14 dBm). The core's
   current is nearly flat in VRECT from 0.8 to 1.5 V, so just under the sensitivity VRECT settles well
   below the on-level, and the step then crossed it sooner than the 1.8 us ready time at ss_hot. The
   check now rises to 0.5 dB above the sensitivity where that lies inside the table, which is the slow
   rise it is meant to show.
