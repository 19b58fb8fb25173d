Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix. Figures
come from schematic runs of the bench named (``signoff sim signoff/meason.toml BENCH``), unless
the entry says that the drawn core was extracted.

Bias reference
--------------

Reference current four times too high
   The first resistor (res_high_po, l = 40 um, about 9 kOhm) gave 17.6 uA per branch. In
   moderate inversion the current goes roughly as 1/R^1.6, not 1/R^2. The resistor was sized
   from simulation instead, ending at l = 195 um (about 45 kOhm) for 2 uA per core branch.

Reference PMOS inside the loop
   With the fixed-size reference PMOS (W = 5, L = 1) inside the beta-multiplier loop, the loop
   amplified its mismatch. Five seeds of the bias bench at tt gave a sigma of 0.59 uA (15%).
   The core now runs at 2 uA with large devices and vbp comes from a separate output branch,
   which brought the sigma to 0.34 uA.

Bias bench blind to a dead reference
   A reference that never starts also sits inside a 2% band around its own final value of
   zero, so with the start-up device removed the bench printed a passing start time of
   0.85 us. The bench now stops with an error when the mirrored current is below 1 uA.

Noisy bias reference
   With the first bias in the opnoise bench, the op-amp's noise at 10 kHz read 13.0 nV/rtHz at
   tt and 14.1 at ss_hot against 12, while an ideal 4 uA reference gave 10.4 to 11.3. vbp also
   feeds the second-stage source, whose current noise is divided only by the first-stage gain
   times gm of M6, and the small NMOS diode of the beta multiplier (W = 2, L = 4, weak
   inversion) put 7.7 nV/rtHz of mostly flicker noise on the input. The NMOS side now runs in
   strong inversion with long, large devices (K = 8), and the bias's share fell to about
   2 nV/rtHz (11.0 at tt, 11.9 at ss_hot).

Slow start-up of the large bias devices
   The first low-noise version put about 1400 um^2 of gate on the NMOS diode node, and the
   start-up kick stops near 0.6 V, so the reference took 23 to 27 us to settle. Single devices
   for Mnb and Mno cut that load and brought it to 11 to 13 us.

Bias bench load too light
   The bias bench first hung 22 reference gates on vbp, about 1 pF, while the trim DAC strings
   alone put about 10 pF there. The bench now carries a real meason_core.

Op-amp and trim DAC
-------------------

Short input pair
   An input pair at L = 0.5 um had gds near 29 uS, a first-stage gain near 17 and 2.5 mV of
   systematic offset. L = 1 um fixed it.

Noisy mirror load
   An nfet_01v8 load of W = 40, L = 8 gave 62% of the noise (23 nV/rtHz at 10 kHz), with a
   high flicker coefficient. Three nfet_01v8_lvt devices of L = 8 in series per side (that
   type is binned only up to L = 8) fixed it.

Miller capacitor too large for the mirror pole
   The load's large gate area puts about 13 pF on the mirror node, so its pole sits at a few
   MHz and only half of gm1 reaches the output at crossover. With Cc = 6.7 pF the gain-bandwidth
   was 5.6 MHz at ss_hot. Cc is now 2.2 pF with a larger nulling resistor (about 4.8 kOhm).

DAC bits not binary
   Bits drawn as single wide fingers were not binary because of the narrow-width effect: bit 5
   was only 21 times bit 0. Every finger is now 1 um wide, and bit i has 2^i unit strings.

Half unit too large
   A half unit of W = 0.5 um gave 0.72 LSB instead of 0.5, for the same reason. A 1 um wide
   string of twice the length gives 0.49 to 0.52 LSB.

Unbinned device length
   nfet_01v8 at L = 30 um has no model bin (the longest is 20 um) and voided the run.

Long DAC unit weaker than the string
   The first single-device unit (pfet_01v8_lvt, W = 1 um, L = 20 um) carried about 19% less
   current than the string of 20 devices at L = 1 um that it replaced, because a long device
   takes its parameters from another model bin. The offset bench at ss_cold gave 0.145 mV a
   code, and code 0 reached only -4.1 mV. The unit is now 16.6 um long.

Long DAC unit tracks the reference less closely
   The reference fingers are 1 um long, and a long unit follows them less closely over process
   and temperature than the string did. Its code step at ff_hot is 1.13 times the step at
   ss_cold, against 0.99 times for the string, so at L = 16 um the step reached 0.204 mV at
   ff_hot. The unit length must therefore sit between about 16.4 and 16.8 um. At 16.6 um the
   step is 0.175 mV at ss_cold (code 0 at -5.07 mV) and 0.197 mV at ff_hot.

Half unit beyond the longest bin
   pfet_01v8_lvt is binned only up to L = 20.2 um in this kit, so a half unit of one device at
   twice the unit length (33.2 um) stopped the offset run with "could not find a valid
   modelname". The half unit is two unit-length devices in series, which gives 0.48 to
   0.50 LSB at the five corners.

Bias noise through the tail at fs, hot
   At fs_hot the op-amp's noise at 10 kHz read 12.77 nV/rtHz against 12. The bias block held
   5.25 nV/rtHz of it (2.53 at ss_hot), a share that the opnoise bench did not print. The kit's
   fs lowers the PMOS threshold, so the pair kept only 0.19 to 0.24 V of drain-source voltage
   and its output conductance doubled, and the nfet_01v8 second stage held db 44 mV below da.
   The pair then turned the reference's noise on the tail into a differential signal. With db
   within a few millivolts of da the bias share fell below 0.6 nV/rtHz. The pair now has
   L = 2.5 um with its wells on vdd, the tail carries 18 reference units, and the opshares
   bench prints every group of devices.

Second stage matched to the mirror cannot reach 0.23 V
   An nfet_01v8_lvt second stage (L = 4, W = 16) at the mirror's current density put db within
   20 mV of da at every corner, but its saturation voltage was 0.31 V at fs_hot. On the step
   bench the electrode sat 8.3 mV off vcm at fs_hot and 1.85 mV at ss_hot in the +20 uA phase,
   where out is 0.23 V. The same type sized for the swing (L = 1, W = 20) held db 0.17 V below da
   and gave -2.5 mV of systematic offset at fs_hot. The second stage stays nfet_01v8 near weak
   inversion, and its width centres db on da over the corners.

Pair too long for its noise
   A pair of L = 4 um raised the first-stage gain by 11 dB but left weak inversion, and the
   op-amp's noise at 10 kHz read 11.29 nV/rtHz at fs_hot (10.95 with L = 3). L = 2.5 um with the
   wells on vdd keeps 10.2 nV/rtHz.

Low first-stage gain at fs, hot
   With the pair at L = 2 um and its wells on the tail, the electrode sat 2.04 mV off vcm in the
   -20 uA phase at fs_hot, and the untrimmed offset was -1.27 mV. The pair's drain-source voltage
   of 0.2 V set the first-stage gain there. Tying the wells to vdd lifts the tail by 0.11 V at
   fs_hot and only 0.05 V at ss_cold, where the tail device still keeps 0.19 V.

Longer output PMOS
   An output PMOS of L = 2 (W = 150) mirrored from the L = 1 reference carried more current and
   pulled db lower, and the -20 uA plateau error grew from 1.02 to 1.50 mV at fs_hot.

Follower margin with the larger input pair
   With 2.3 pF of Miller capacitance the follower's phase margin was 39.6 deg at ss_cold and
   34.9 deg at ff_hot, against 45. The higher gm1 raised the crossover, and the longer pair puts
   more gate capacitance on inn behind sw_fol. Three MIM units (3.4 pF) give 52 deg at ss_cold.

Supply rejection with the wells on vdd
   With the pair's wells on vdd the supply rejection at 1 kHz fell to 56.1 dB at ss_cold and
   59.1 dB at ss_hot (stretch 60), since vdd reaches both pair devices through the body and
   the tail device keeps only 0.19 V at ss_cold. Wells on the tail gave 60.8 and 65.6 dB, but
   10.71 nV/rtHz at fs_hot and a larger plateau error there. The wells stayed on vdd, and the
   stretch row was missed at ss_cold and ss_hot. This was the first of three attempts.

Supply rejection, second attempt: wells on the tail with a lower second-stage gate
   The second stage was made three times wider for the follower's margin (below), which lowers
   its gate and so db, and leaves the pair more drain-source voltage. With the wells then on
   the tail, the extracted core gave 61.4 (ss_cold), 65.5 (ss_hot), 71.0 (ff_hot), 62.8
   (fs_hot) and 70.2 dB (tt) at the mid-scale code. Every row held at the five corners (op-amp
   noise 10.89 nV/rtHz at fs_hot, settling 3.47 us at ss_cold), the electrode's shift under
   20 uA fell to 0.46 mV at fs_hot and 0.24 mV at the low-passive crossings, and the follower
   kept at least 59.2 deg. At the codes that mismatch reaches the figure moves with the code,
   because every DAC unit follows the supply through the bias reference (2.5% per 100 mV at
   ss_cold on the bias bench): code 40 gave 55.0 dB at ss_cold, 60.2 at ss_hot and 60.8 at
   fs_hot, and code 24 gave 65.4 to 86.1 dB. This attempt is drawn into the core, so the psrr
   row is met at the mid-scale code, and the miss at code 40 is listed in signoff/pending.

Supply rejection, third attempt: a tail with a lower saturation voltage
   The reference PMOS, M5 and M7 were made twice as wide, so that every source on vbp runs at a
   lower overdrive, and the DAC units were halved in length (7 um) to keep the LSB (0.185 mV at
   ss_cold). On the schematic this gave 61.3 and 54.8 dB at ss_cold and 58.8 and 57.3 dB at
   fs_hot, at codes 32 and 40, against 61.3, 55.0, 63.3 and 61.1 dB for the second attempt in
   the same runs. With the units kept at 14.3 um the LSB halved to 0.088 mV, which leaves a
   trim range of only -3.3 to +2.2 mV, and code 40 reached 57.8 dB at ss_cold. It was not drawn.

Follower margin on the extracted core
   With the core drawn and extracted (capacitance only), the follower's phase margin in the loop
   bench fell from 52.2 deg on the schematic to 44.7 deg at ss_cold and 39.7 deg at ff_hot. The
   wiring adds about 270 fF to inn and 400 fF to da, which lowers the mirror pole. A longer
   nulling resistor (res_high_po, L = 30 um, about 7 kOhm instead of 4.8 kOhm) moves the zero
   below the follower's crossover and gives 54.8 deg at ss_cold, 50.5 deg at ss_hot and
   42.2 deg at ff_hot on the extracted core.

Follower margin with low passives
   At the crossings with low resistors and capacitors the Miller units are smallest, and the
   follower's phase margin on the extracted core reads 39.1 to 42.1 deg (``make crossings``).
   A still longer nulling resistor (res_high_po, W = 0.69 um, L = 20 um, about 9 kOhm) moved the
   zero too far and gave 33.4 deg at ss, 70 C with low passives, and L = 35 or 40 um at
   W = 1.41 um no longer fits beside the second stage. A fourth Miller unit (drawn, DRC and LVS
   clean) gave 48.3 to 52.1 deg at those crossings and 49.5 deg at ff_hot, but the slowest
   settling edge grew from 3.07 to 5.09 us at ss_cold and from 1.63 to 3.85 us at ss_hot. We keep
   three units and the 7 kOhm resistor, so the settling row keeps its margin, and the follower's
   figure is listed in signoff/pending.

Drawn core
----------

Resistor lost its implant
   Writing the GDS after Magic's full DRC check dropped the resistor's implant, because the check
   leaves Magic in its DRC output style. Rz then extracted as a generic poly resistor and LVS
   failed. The script now writes the GDS before the check.

Gate straps short of their trunks
   Each row's metal run stopped at the diffusion edge, while the gate strap begins at the first
   gate past the dummy, so the pair, tail and output-source gates were left off inn, inp and
   vbp. The row procedure now returns the strap extents, and the runs reach them.

Half unit shorted to bit 2
   The half unit's riser overlapped the bit-2 switch's riser at the same x. The half-unit bus is
   now the lowest, so the risers no longer cross.

Port label off its net
   The inn label sat below the inn trunk and attached to another shape, and LVS reported that
   port inn lacked a gate. Labels now sit at the middle of their trunks.

Latch-up spacing
   Magic's full rules include LU.3 (p-diffusion within 15 um of an n-tap), which gave 235
   errors. Tap strips now run around and between the pair rows, under the tail and output
   sources, at the ends of the DAC's gate bands, through its bus zone and under the switches.

Crossing tap strips
   Contact strips that crossed gave local-interconnect and contact width and spacing errors.
   The strips now butt and are joined by full-length local interconnect and metal 1.

Smaller drawing slips
   The vdd n-well stopped short of the output source's last finger (diff/tap.8), the top tap row
   fell outside the pair's well (diff/tap.10), and the switch buses did not span the whole switch
   row (metal 2 spacing). Each is now sized from the drawn extents.

Stale layout fault
   After an edit of the script, the planted Miller-plate patch still applied, but only with fuzz
   at an offset, so it was no longer exact. It is regenerated from the script whenever the script
   moves, and checked with ``patch -p1 --dry-run``.

Pair grown into the second stage
   The longer input pair (L = 2.5 um) is about 120 um wide and would have overlapped the second
   stage, Rz, Cc and the out and vss trunks at their fixed places. Those places are now set from
   the pair's trunks.

Drawn leaves
------------

Reference resistor folded too long
   Twelve strips of 312/12 um came out about 4% high, because each strip adds the resistance of
   its head (about 221 Ohm). Strips of 24.89 um keep 72.1 kOhm at tt, within 0.1% of the single
   strip at 0, 27 and 70 C.

Dummy tie on a one-gate island
   The row procedure ties a dummy's gate to the first strip of the row even at its right end,
   which put the tie 0.085 um from the next gate strap's local interconnect in the bias. The
   bias draws its dummies with a pad of their own and ties each to its outer strip.

Gate strap shorter than its end contacts
   A gate strap that ended at the outer gate edges broke licon.8, li.5 and met1.4 in the
   switches, because a 0.17 um poly contact is wider than a 0.15 um gate. The strap now runs
   0.08 um past the end contacts.

Strip metal too wide at the shortest gate
   At L = 0.15 um the 0.29 um strips of the switches have a 0.44 um pitch, and the 0.36 um strip
   metal of the core's row procedure breaks metal 1 spacing there. The switches' rows use
   0.23 um strip metal, the least that encloses the contact.

Shared switch file missing from the build
   A recipe-less pattern rule does not add its prerequisite to another pattern rule, so an edit
   of the shared transmission-gate file rebuilt no switch. The prerequisite is now written on
   the switches' targets.

Strobe fed from one side of the comparator
   With strobe brought up the left edge only, it coupled 0.49 fF into xm and 0.27 fF into xp,
   and the extracted comparator tripped at 1.6 mV against 0.1 mV on its schematic. The strobe
   trunk now runs up both edges with mirrored stubs (1.1 mV).

Comparator cross lines at different heights
   The lines that cross outm and outp over to the opposite gates ran at different heights, and
   outm's sat nearer the PMOS band with about 0.3 fF more to vdd. They are now mirror images
   that cross on the axis, outm stepping up on m2 and outp bridging on m3 (0.6 mV).

Input drains crossing at different depths
   In the input quad one far drain column dropped to the upper crossing line and the other to
   the lower one, and only one trunk carried the metal 2 jog, so xm and xp still saw unequal
   wiring. The extracted comparator then decided wrongly on +-0.3 mV at all five corners of
   `signoff sim signoff/meason.toml comp`. Both far columns now drop to the lower crossing
   and both trunks carry the jog: that bench decides both signs correctly at all five corners,
   in 7.9 ns (ff_hot) to 21.3 ns (ss_cold) on the extracted comparator.

Via pads too close on the xm trunk
   Two via2 pads on tracks 0.5 um apart left 0.12 um of metal 2 between them (met2.2). They are
   joined by a metal 2 strip.

Trip deck voided by its own measure
   The decision-time measure of the trip deck began after cmp's edge, so it failed and signoff
   voided the run. Its window now starts after the first strobe falls. A 0.1 ns time step cost
   about 35 s of CPU a run; 1 ns gives the same trip point as 0.2 ns in 4 to 6 s.

Comparator and switches
-----------------------

Random decisions at the default tolerance
   At ngspice's default reltol the comparator's decisions were random over a window of about
   4 mV. The comparator bench tightens reltol, vntol and abstol. In the channel the residual is
   multiplied by the integrator gain before the strobe, so the chain keeps the defaults, and
   its final codes match the code sweep.

Fast comparator tail
   A fast tail (W = 2, L = 0.15) kicked inn through its 1 kOhm source while inp sat on 2 pF,
   which gave -4.9 mV of systematic offset. A weak, slow tail (W = 0.42, L = 4) decides in 5.5 to
   13 ns with under 0.3 mV of offset.

Reset kickback
   Fast precharge devices kicked inn by 15 mV at each reset. Long reset PMOS devices (L = 2 on
   the outputs, L = 4 on the pair drains) bring it to 2.3 to 4.2 mV.

sw_in too small at ss_cold
   The first sw_in (NMOS 8 um, PMOS 16 um) measured 1.2 kOhm at ss_cold, where 0.81 V of gate
   drive and body effect leave lvt devices about 3.3 times weaker than at tt. NMOS 24 um and
   PMOS 40 um give 431 Ohm.

Channel and search logic
------------------------

No reset edge in d_cosim
   d_cosim sets every input to 0 before the Verilog processes start, so rst_n, low from time
   zero, never showed a falling edge and every output of the logic stayed unknown. The d_cosim
   wrapper holds the reset input high for the first nanosecond.

Vector order in d_cosim
   d_cosim lists a vector's most significant bit first. The first wrapper assumed the opposite,
   so the clock landed on cmp. The wrapper's vectors now follow the instance line.

Time reversal in the Icarus interface
   With a 1 ps time precision, ngspice's rejected time steps after a logic edge made the Icarus
   interface print 'time reversal' errors, which void a run. A 1 ns precision keeps the step
   back inside one tick.

Extra edge in the settling script
   Where the input current reverses, a few samples near zero counted as a plateau of their own,
   so the script found four edges. Plateaus shorter than 1 us are now ignored, and each edge
   starts where the current leaves its plateau, because the output moves from there.

Search logic synthesis and flow
-------------------------------

Two asynchronous edges in the reset synchroniser
   The synchroniser was cleared by rst_n and by en as two edges of one process, which Icarus
   accepts but Yosys and read_slang reject, so no netlist could be made. rst_n and en are now
   combined by an AND ahead of the synchroniser, its only asynchronous clear. The chain at tt
   gives the same ready time (79.55 us) and code (32) as before.

Fast timing view with the slow corner's delays
   generate_abstract wrote meason_sar_fast.lib with write_timing_model -scene fast in the
   session that defines both of the flow's scenes, and in OpenROAD 26Q2 that model takes the
   slow scene's clock and register arrivals and header. Its clk to trim[5] read 2.177 ns at
   25 fF against 0.794 ns from report_checks at ff_n40C_1v95, and its header gave 1.60 V and
   100 C. No check read the views, so the views bench now compares them with report_checks, and
   make flow writes each view again in a session that reads only its own corner's Liberty. The
   fast view then reads 0.792 ns, within 3.6% on every arc, and the slow view is unchanged.

Calibration follower
--------------------

Follower margin lost on the extracted core
   At ss, 70 C with low passives the loop bench gave the follower 51.0 deg with the core's
   schematic and 39.1 deg with its extraction. Edited copies of that extracted deck split the
   loss: an ideal sw_fol gave 42.8 deg, dropping every wiring capacitor of the core 42.9 deg,
   moving the gates of the four pair dummies from tail to vdd and of the db mirror dummy from db
   to vss about 2 deg each, and a vcm source of 1 Ohm instead of 1 kOhm 41.8 deg. Removing the
   2 pF next-stage load gave 47.6 deg, but that load is the specification's. Rz of 25 or 35 um
   gave 37.0 and 38.2 deg. The dummies now have their gates on the rails (drawn, DRC and LVS
   clean, and listed in the op-amp's schematic), sw_fol is three times wider (281 Ohm at
   ss_cold), and four MIM units (25 by 25 um, about 5 pF) decouple vcm at the core in the
   channel. On the extracted core the follower reads 45.9 to 65.4 deg at the seven crossings and
   47.0 to 62.6 deg at the five corners (loop bench), and the slowest settling edge stays at
   3.05 us at ss_cold. The wider sw_fol injects about three times the charge when it opens, but
   sw_cal already holds inn then, so the charge goes into the decoupled vcm. The chain's plain
   runs end at the same codes as before at the five corners (32, 30, 33, 35 and 34), ten seeds
   at tt leave at most 0.176 mV and three seeds at ff_hot at most 0.102 mV.

Loop bench shared vcm between its two halves
   The run-mode and follower halves of the loop bench hung both cores' inp on one vcm node
   behind the 1 kOhm source, so the follower's inp carried twice the pair's gate capacitance,
   which damps the tail's pull on inp. With the dummies and the wider sw_fol in and no vcm
   decoupling, a follower on its own vcm node read 43.7 deg at ss, 70 C with low passives
   against 45.9 deg on the shared node, and 43.8 against 47.2 deg at ff_hot. The follower half
   now has its own source resistor and decoupling.

Follower bench with stand-ins
   The follower bench put 1 kOhm in place of sw_fol at every corner and hung Rf and Cf from out
   to vcm, although sw_in is open during calibration and fb floats. It read 31.5 deg at ff_hot
   where the loop bench read 42.2 deg. It now carries the channel's four switches in their reset
   phase, the feedback network, the comparator and the Randles electrode, and agrees with the
   loop bench's follower within 0.03 deg.

Follower margin kept for the macro's wiring
   With the dummies on the rails and the wider sw_fol, the follower still read 47.0 deg at
   ff_hot and 45.9 deg at ss, 70 C with low passives on the extracted core. Doubling sw_fol
   again gained under 0.5 deg, so the switch's pole with the pair's gate is not the limit.
   Above the nulling zero the crossover is set by gm1 times Rz into the output pole, so a
   second stage twice as wide alone raised the crossover from 18.9 to 25.4 MHz at ff_hot and
   lost 3.8 deg there. A second stage three times wider (W = 39 um in six fingers) with Rz
   shortened from 30 to 20 um (about 4.8 kOhm) gave 52.9 to 70.5 deg on the extracted core at
   the five corners and seven crossings, with the slowest settling edge at 3.59 us (ss_cold).
   The second attempt at supply rejection then lifted it to 59.2 deg or more with the switches
   extracted too. A fourth Miller unit was not used, since it slowed the settling to 5.09 us
   before.

Unity-gain frequency under the crossings' target
   The shorter nulling resistor lowered the op-amp's open-loop unity-gain frequency with 2 pF
   (bench opnoise) to 8.96 MHz at ss_cold and 7.98 MHz at sf, 0 C with high passives, under
   the 10 MHz that the crossings table asks. On the schematic at that crossing, L = 20 um gives
   8.76 MHz and L = 30 um 23.8 MHz, so the loss is the zero's lift near crossover, not gm1/Cc.
   The plan's figure at ss_hot holds (12.67 MHz), the slowest settling edge is 3.79 us, and the
   follower's margin needs the shorter resistor, so it stays, and the figure is listed in
   signoff/pending.

Channel macro
-------------

Gate lines notched at the bundle
   The first full DRC of the macro (Magic's rules) found 11 m3 width errors where each switch's
   gate line turned into the bundle. The horizontal ended at the bundle line's centre while the
   bundle's vertical began at the horizontal's centre, which left a notch 0.15 um wide at every
   corner. Both wires now run half a width past the corner.

vcm stubs short of the MIM plates
   Two m4 spacing errors (met4.5b) sat at the ends of the stubs that feed vcm up into the
   decoupling units. The units' bounding box starts 1 um below their top-plate m4, so the stubs
   ended 0.4 um short of the plate, under the wide-metal spacing. They now reach 1 um into the
   plates.

Channel faults in a schematic no bench simulates
   With the macro listed with its layout, the first run of the faults check caught only the
   logic fault. The two channel faults (sw_sense on fb, caught by settling, and sw_cal's gate
   lines swapped, caught by model_noise) patched spice/meason_channel.spice, which the decks no
   longer simulate, since they get the macro's extraction. Both slips now patch the macro's
   script, where the channel's wiring is drawn, and are caught again: settling reads 11.29 us at
   ss_cold, and model_noise 13.8 to 26.5 dB at the five corners.

Abstract with whole nets as pins
   Magic's plain ``lef write`` gave each pin every shape of its net, li and m1 inside the kit
   cells included, and the supplies their wells. The LEF check passed, but a router could have
   landed on any of them. The abstract is now written with -pinonly, so the pins are the m3 boxes
   on the edges and the two m4 straps, and the rest is obstruction.

Centred trim
------------

The runs below were made on the op-amp's schematic with ``signoff sim ... offset --schematic``
at the five corners and at the seven crossings of bench/crossings.toml, before anything was
drawn. Before the change, the nominal untrimmed offset ran from -0.27 to -1.94 mV over those
twelve points (-0.36 to -1.67 mV at the five corners), because da sat 0.05 to 0.22 V above db
and the pair's output conductance turned that into a current of 6 to 11 mV a volt at the input.

Wider mirror (attempt 1)
   A mirror of 100 to 200 um a side instead of 50 lowers da toward db, and a wider M6 shifts db.
   The spread over the twelve points fell only to 0.58 to 0.78 mV (mirror 100 um: -0.32 to
   +0.45 mV), because the lvt stack in strong inversion and M6 near weak inversion drift apart
   with temperature (4 to 5 uV/K left at the nominal corners). No pair of widths put every
   point inside +-0.3 mV, and the wider stack would have raised the load's noise.

Cascode on the pair's drains (attempt 2, not drawn)
   Reading the operating points first, the tail stands only 0.23 V above da at fs_hot (tail
   1.055 V, da 0.829 V) and 0.26 V at ff, 1.62 V, 70 C. A pair in weak inversion and a cascode
   both need about 0.1 to 0.15 V, and the cascode's gate would need a bias that follows vcm and
   the lvt stack at once. The idea was left at the analysis.

Diode branch at the second stage's level (attempt 3, kept)
   The lvt stacks now take a fixed share of the pair current from a replica bias on g, and an
   nfet_01v8 diode pair (M8, M9) carries the rest and mirrors it, so da sits at db's level at
   every corner. The first cut failed in four ways, each fixed in turn:

   - With M8 and M9 one M6 finger each (6.5/1 um), the op-amp's noise read 63.8 nV/rtHz at
     10 kHz (limit 12), almost all flicker of M8 and M9, and the follower's margin fell to
     43.5 deg at 32 MHz, because the fast mirror no longer halves the pair's gm above a slow
     mirror pole. At 39/20 um (the longest nfet_01v8 bin) both recover: 11.73 nV/rtHz and a
     follower margin of 62 to 77 deg. 52/20 um gave 12.10 nV/rtHz at fs_hot and was dropped.
   - With the replica fed straight from a reference unit, its drain sat at g while M5's sits at
     the tail. At ss and sf cold the replica's share grew until M8 starved (untrimmed +10.0 mV at
     sf, 0 C, high passives). MPc, a copy of one pair half with its gate on inp, now holds the
     replica's drain near the tail, and all twelve points lie within -0.24 to -0.09 mV.
   - With MPc at 50 um, MPg sat 0.16 V from the edge of saturation at ss_cold, so the stacks'
     share followed vdd and psrr fell to 50.8 dB at code 32. MPc at 200 um, near the pair's own
     density, gave 71.3 dB or more at the five corners on the schematic, and the drawn core
     gives 76.0 dB or more on the extracted macro at the codes found.
   - With M8 and M9 long, their gate sets da differently from M6's, so the replica's share was
     set once more (two 10 um fingers, 2.5 times 11.3 uA). The drawn core reads -0.16 to
     +0.08 mV at the five corners on the extracted leaves.

Model
-----

Fault estimate from the noise gain alone
   With sw_cal closed in run mode, the op-amp's noise gain grows only by 1 + Ron,sense/Ron,cal,
   which suggested a model error of about 1.5 to 1.75 dB, too close to the 1.5 dB limit to make
   a clear catch. The model bench shows 13.9 to 26.0 dB, because the op-amp holds its noise
   voltage across sw_cal and the current en/Ron,cal through it must come from the electrode.
   The fault is therefore aimed at model_noise itself.

Charge-balance integrator
-------------------------

These entries come from the integrator's block runs (``bench/intamp.sp``), the logic bench, short
decks of the integrator's first cut alone at tt on the schematic, and one chain and one frame
deck with it at tt. The first cut of its reference, Ri and drivers is not on the main branch yet.

Op-amp offset beyond the trim range
   A W = 30 um lvt PMOS pair with a 1/2 um lvt mirror met the op-amp's budgets at tt but spread
   by 6.2 mV (one sigma), far past a 6-bit DAC of 0.2 mV steps. An NMOS pair with a regular PMOS
   mirror matched better, but the large mirror's pole sat at the crossover and a packet left xi
   up to 3.7 mV off. NMOS and PMOS pairs each driving one output device made the idle current
   follow the difference of the two pairs' offsets (0.4 nA to 111 uA over the codes). The kept
   design is an lvt PMOS pair with a 1.8 uA tail into a cascoded strong-inversion NMOS mirror,
   with a class-AB output stage idling at 2.5 uA: 5.27 uA at tt, 156 to 293 of gain over the
   evaluate window, and a spread of 1.6 mV that the DAC covers at three sigma, only just at
   ss_cold (30 seeds a corner from copies of the block deck).

Half a clock of excess delay in the packet loop
   The first logic registered cmp2 on each edge as the sign of the packet of the next half
   clock. The decision made after one edge therefore set the packet of the half clock after the
   next, and the behavioural loop of the logic bench swung by up to 2 + 2·|input| packets, about
   0.74 V on Ci near full scale against 0.35 V. The sign is now captured in the analog block a
   fixed time after each edge and sets the packet of the half clock that has just begun. The
   logic only enables the packets (pka, pkb) and counts the captured signs, which it reads on
   the next edge. The behavioural loop then swings by at most 1.97 packets at 0.97 packets a
   half clock.

Kit delay chains for the comparator's timing
   The StrongARM needs about 8 ns to reset at tt and 10 ns at ss_cold, and up to 21 ns to
   decide, so its timing first came from a chain of up to 25 kit delay gates. With 16 gates the
   comparator did not reset and its decision stuck, and a chain of 25 gates made ngspice take
   27,000 Newton iterations for 12 us against 3,500 to 4,000 for 16 to 21 gates (the chain
   alone, same run). Two RC copies of the clock (res_high_po into MIM, behind kit inverters)
   now time the reset (about 17 ns) and the capture (about 50 ns) and stretch at ss, where the
   comparator is slowest.

StrongARM under the trapezoidal rule
   With the trapezoidal rule, a copy of meason_comp beside the integrator, with a fixed 200 mV on
   its inputs, gave the wrong decision after every rising clock edge at a 5 ns step and now and
   then at a 20 ns step, and the integrator ran to a rail. At a 1 ns step, or with Gear at 5 or
   20 ns, the copy decided right in all 23 half clocks sampled and yo stayed within 0.72 to
   1.01 V around vr, so the integrator's decks must run under Gear. The comparator's own
   extraction under the trapezoidal rule at 20 ns was right in 17 of 18 half clocks sampled.

Simulation cost
   Under Gear at a 20 ns step, the integrator alone took 20.6 s of CPU for 12 us (three runs
   sharing the 8-core machine), where the whole channel macro takes about 0.43 s a microsecond.
   About a third is the comparator's decisions and most of the rest the kit cells, since every
   device is evaluated on every Newton iteration. One frame run at tt (the power-up, the seed's
   pulse and the balanced pulse, 594 us, Gear, the channel macro extracted) had not finished
   when signoff stopped it after 30 minutes (1,800 s of CPU), and neither had a copy with the
   seed's durations scaled by a quarter and a 20 us balanced pulse (246 us in all). The five
   corners with the planted fault's rerun would take well over 300 CPU-minutes, while CI has
   about 80 to spare. The
   chain with the integrator, its clock gated off outside frames and one frame over the supply
   current's window, ran at tt in about 11 CPU-minutes against 110 s for the same deck without
   the integrator (both under Gear, on the 8-core machine shared with CI), and CI runs the chain
   45 times. This is open: the integrator is not in the channel's decks and its rows are not in
   signoff/meason.toml yet, and signoff/pending says so.

Supply current with the integrator counting
   That chain run read 160.26 uA at tt with a frame running over the 90 to 100 us window,
   against the locked 160 uA and 147.9 uA for the channel alone, so the first cut of the
   integrator draws about 12.4 uA while it counts. A deck of the integrator alone at tt with no
   input, each branch on its own supply source, gives 12.18 uA: 6.38 uA in the op-amp (5.27 uA
   idle, the rest in its class-AB output under the packets), 0.78 uA in the two inverters that
   square the RC clock copies (crowbar current on their slow inputs), 0.30 uA in the comparator,
   and 4.72 uA in the reference packets (about 2.5 uA) and the kit cells. It has to come down
   by about 1 uA at least before the row can hold.

Packets unequal at ss_cold
   A first cut of the reference on the older logic timing (branch wip-cbi, bench/cbi.sp with a
   behavioural op-amp, extracted comparator) read plus and minus packets 0.047% apart at tt but
   0.224% at ss_cold, against 0.1%. Plate p passes through an NMOS and plate q through a PMOS,
   because transmission gates leaked into xi from the precharged plate, so the two switches on
   xi leave different channel charge. Narrower PMOS switches or dummy switches are the fixes
   to try. The plates float between precharge and dump, and a switch on vr faster than the one
   on xi dragged the other plate past a rail, where a junction took about 3% of the packet, so
   the switches on vr are half the width of those on xi. Not fixed yet.

Packets faster than the op-amp
   A packet reaches xi within a few ns, long before an op-amp of a few uA can move yo, so
   without more capacitance on xi both xi and yo left the rails. 7.9 pF from xi to vr holds the
   kick to about 0.15 V at the cost of half the loop's feedback factor.
