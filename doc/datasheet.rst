Meason return-electrode current monitor
=======================================

Meason is an analog IP block in SKY130 that measures the current returning through the local
return electrode of a photovoltaic subretinal stimulator. A transimpedance amplifier holds the
electrode at a mid-rail virtual ground (vcm) and turns the returned current into a voltage across
a 25 kOhm res_high_po feedback resistor, so a pixel's charge balance can be checked from out. At
every power-up the channel trims its own input offset, because any offset left on the electrode
drives DC into tissue.

Features
--------

- ±20 µA input range, out = vcm − Zt·I(elec), Zt about 25 kOhm, driving a 2 pF next stage.
- Input-referred current noise under 1 nA rms from 10 Hz to 100 kHz with a 10 kOhm source.
- Offset trimmed at power-up by a 6-bit current DAC and a successive-approximation search,
  residual under 0.6 mV. ready rises 68 clocks after rst_n is released, so at a 1 MHz clock it
  comes within 100 µs of the start of the supply ramp when rst_n is released no later than
  32 µs after that start (the chain bench ramps the supply over 10 µs and releases rst_n at
  12 µs).
- The electrode is sensed through a switch that carries no current, so it stays the virtual
  ground whatever the switch resistance.
- Loop phase margin over 55° with a Randles electrode (Rs 5 kOhm, Rct 10 MOhm, Cdl 1 nF).
- 1.62 to 1.98 V supply, 0 to 70 C, about 148 µA at 1.8 V.
- Op-amp and trim DAC drawn as one core (273 × 167 µm) with a common-centroid input pair. The
  search logic is hardened in sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vcm
     - input
     - mid-rail reference from the system, vdd/2
   * - elec
     - analog
     - return electrode, current in is positive
   * - out
     - output
     - vcm − Zt·I(elec), drives 2 pF
   * - clk
     - input
     - 1 MHz logic clock
   * - rst_n
     - input
     - reset, low active; the calibration starts on its release
   * - en
     - input
     - low resets the logic, opens every switch and stops the bias
   * - cal_en
     - input
     - low applies mid-scale (100000) without a search
   * - ready
     - output
     - high once the trim code is applied and the channel runs
   * - sat
     - output
     - high when the search ended at code 0 or 63
   * - trim[5:0]
     - output
     - trim code

Operation
---------

In run mode the op-amp senses the electrode through sw_sense and the signal current flows
through sw_in into Rf and Cf (2 pF MIM). The transimpedance is Rf plus the on-resistance of
sw_in.

At power-up the logic waits 20 clocks after rst_n rises with the op-amp closed as a follower,
so the bias can start. It then decides trim bits 5 to 0 in eight clocks each. The trial code
settles with the follower, the op-amp then integrates its residual offset open loop for 3.5
clocks with both inputs at vcm and a half unit of DAC current on, and the comparator is
strobed on the falling clock edge of the last evaluate clock. A bit is cleared when out ends
above vcm. The code is then applied, and run and ready rise 68 clocks after rst_n. The half
unit moves the trip point by half a step during evaluate only, so the code left in run mode is
the nearest one. sat is raised when the search ends at code 0 or 63, which means the offset
lies outside the trim range.

- en low acts as a reset. ready and run fall at once, every switch opens, and the bias stops.
  When en returns, the bias restarts and the whole search runs again.
- With cal_en low the logic applies mid-scale after the wait, without a search.

.. figure:: chain_tt.png

   Power-up at tt with the extracted core (``make plot``): supply ramp, bias start-up, the six
   trials from 32 µs, ready at 79.5 µs, then ±20 µA pulses from 105 µs.

Electrical characteristics
--------------------------

The table below is written by scripts/datasheet_table.py from spec/values.csv of the sign-off
run named in its first line. Each row is judged at the corners listed (tt is 1.8 V, 27 C,
ss_cold and ss_hot are ss at 1.62 V, 0 and 70 C with high resistors and capacitors, ff_hot is ff
at 1.98 V, 70 C with low ones, and fs_hot is the kit's fs at 1.62 V, 70 C with high ones). The
last column gives the netlist behind the figure:

- extracted macro: the channel macro's flat extraction, capacitance only, with every leaf, the
  kit-cell drivers and the wiring between them.
- extracted leaves: the leaves' own extractions (the op-amp and trim DAC as meason_core, the bias,
  the comparator, the four switches and the feedback network) joined in the bench's deck. The
  offset, op-amp noise, loop and bias benches probe or break the circuit between the leaves, so
  they cannot use the macro.
- schematic: the block's schematic alone.
- model: the model of doc/model.rst, fitted at the corner to block runs on the extracted core,
  against the channel's own .noise.
- RTL and gates: the search logic in Icarus, as RTL and as Yosys's netlist of kit cells.
- routed: the search logic after the kit's OpenROAD flow, timed at the slow and fast Liberty
  corners with a 5% derate.

Noise figures come from .noise, because ngspice has no periodic noise analysis. The channel is
in run mode when its noise is measured, so they hold between calibrations.

.. include:: datasheet_table.rst

Typical curves
--------------

Every curve below was made on this revision from bench runs on the extracted layout, by
``make curves`` unless another command is named.

.. figure:: noise_density.png

   Input-referred current noise density with the 10 kOhm load, transistors (the channel's own
   .noise) and model, at tt and at ss_hot, the corner with the most integrated noise (model
   bench). The model's flicker term is fitted over 10 Hz to 1 MHz, so it reads up to 1.0 dB low
   at 10 Hz.

.. figure:: loop_gain.png

   Loop gain and phase in run mode with the Randles electrode, and of the calibration follower,
   at tt and at ff_hot, the corner with the least phase margin (loop bench, a Tian probe at
   out).

.. figure:: step.png

   A 20 µA biphasic step into the Randles electrode at tt and at ss_cold, the corner with the
   slowest edge (step bench). The electrode moves away from vcm only during the 100 ns current
   edges.

The middle edge at ss_cold, where the current reverses from +20 to -20 µA, is the slowest one
(3.50 µs in the step bench on the extracted macro, against 0.86 and 0.82 µs for the other two).
Its slow part is the electrode, not the loop. During the 100 ns reversal elec dips 90.5 mV from
vcm before the loop catches up, and Cdl takes a little charge through Rs. Out is within 10.7 mV
of its level 0.8 µs after the edge, and the rest decays with Rs·Cdl (5 µs): 6.3 mV at 3 µs,
1.4 mV at 10 µs. A faster loop shrinks the dip, and with it the tail.

.. figure:: step_tail.png

   out after the middle edge of the step above, less its level just before the next edge, at tt
   and ss_cold (step bench on the extracted macro, ``make curves``). The ss_cold trace reaches the
   settling band at 3.50 µs (the settling row), on this tail.

.. figure:: trim_codes.png

   Follower offset against trim code at tt, 1.8 V and 0, 27 and 70 C (codes bench). One code
   moves the offset by about 0.18 mV. Code 0 gives -5.4, -5.8 and -6.2 mV and code 63 gives
   +5.3, +5.6 and +5.9 mV at the three temperatures, and code 32 is the closest to zero at
   each.

.. figure:: yield_histogram.png

   Residual offset of 10⁵ power-ups a corner through the model's search (``make yield``), with
   parameters taken from 30 mismatch seeds of the offset, comparator and model benches at each
   corner on the extracted layout. The 99.99% point is 0.18 to 0.21 mV, the largest residual
   0.28 mV (ss_cold), and no power-up ends at code 0 or 63.

Application notes
-----------------

Range of vcm
~~~~~~~~~~~~

vcm sets the middle of out's swing, so a vcm away from half the supply leaves less room for
one phase of the input. At the low supply, ±20 µA fits the output swing for vcm from 0.75 to
0.87 V, half the supply ±60 mV, at ss_hot and fs_hot on the extracted macro. The search still
calibrates there, with the residual under 0.1 mV. At vcm = 1.05 V out stops near 1.57 V and
the −20 µA phase clips.

.. include:: vcm_range.rst

Input beyond the range
~~~~~~~~~~~~~~~~~~~~~~

The input range is ±20 µA at every corner. A larger current drives out to a rail, the loop opens,
and the electrode leaves vcm while Cdl charges. The overrange bench (bench/overrange.sp) drives
a ±40 µA biphasic pulse (20 µs a phase) into the Randles electrode and measures the return after
the input stops:

.. list-table::
   :header-rows: 1

   * - Corner
     - out during the overload (V)
     - Electrode peak (mV)
     - Electrode back within 0.6 mV (µs)
     - out back within 5 mV (µs)
   * - tt
     - 0.012 to 1.731
     - 244
     - 0.76
     - 20.9
   * - ss_cold
     - 0.007 to 1.534
     - 179
     - 3.10
     - 24.4
   * - ss_hot
     - 0.012 to 1.558
     - 192
     - 1.90
     - 24.3
   * - ff_hot
     - 0.095 to 1.900
     - 114
     - 0.30
     - 0.31
   * - fs_hot
     - 0.017 to 1.549
     - 197
     - 0.88
     - 23.6

The figures come from ``signoff sim signoff/meason.toml overrange --corner
tt,ss_cold,ss_hot,ff_hot,fs_hot`` on this revision with the extracted macro. Times count from
the end of the input, and 5 mV is 1% of the output that 20 µA gives.

.. figure:: overrange.png

   The ±40 µA pulse at tt and ss_cold (``make curves``).

- The electrode swings by about 0.2 V during the overload, which the stimulator must tolerate.
- Once the input stops, the loop takes the electrode back within 0.6 mV of vcm in 0.3 to
  3.1 µs. The charge left on Cdl then flows out through Rs into Rf with a time constant near
  Rs·Cdl (5 µs), so out reads a decaying current for 21 to 24 µs wherever it clipped. Figures
  read from out in that time are not valid.
- At ff_hot the feedback resistor is low and the supply high, so ±40 µA nearly fits in the
  output swing and the channel barely clips.

Drift after calibration
~~~~~~~~~~~~~~~~~~~~~~~

The trim code is set once at power-up, so the offset then follows the temperature at a fixed
code. In ``make yield`` on this revision (offset bench at 0 and 70 C, 30 seeds a corner,
extracted leaves) the mid-scale offset drifts by -1.40 to -1.95 µV/K on average at the five
corners, with a sigma of 0.12 to 0.25 µV/K between seeds. The trim current has a slope of its
own (the LSB grows by 0.12 to 0.21 %/K), so a code away from mid-scale adds a little. In the
model's 10⁵ power-ups a corner, every power-up stays within 0.6 mV after a change of 70 K, with
0.38 mV at the 99.99% point (doc/model.rst).

On the model, a recalibration is therefore not needed to hold 0.6 mV over 0 to 70 C. It still
brings the residual back to that of a fresh power-up, and a pulse of en low for at least one
clock starts it.
ready and run fall at once, every switch opens so the electrode is isolated, and the bias stops.
When en returns the bias restarts and the whole search runs again, and ready rises 68 clocks
after en (logic bench), 68 µs at the 1 MHz clock. Calibration should be placed between
stimulation frames, because the channel measures nothing while ready is low.

Transimpedance spread
~~~~~~~~~~~~~~~~~~~~~

The transimpedance is set by Rf, a res_high_po resistor, plus the on-resistance of sw_in. Over
the corners it spreads from 21.9 kOhm (ff_hot) to 29.0 kOhm (fs_hot), 12% under and 16% over
its typical 24.9 kOhm (row function_corners), because the resistor's sheet resistance moves
with process and temperature. A charge read back from out as
∫(vcm − out)·dt / Zt is off by the same share when the nominal 25 kOhm is used.

- Charge balance, the ratio of the two phases of one pulse, does not depend on Zt, since both
  phases see the same resistor. In the chain at tt (plain run of ``make plot``, extracted
  macro) the two phases of the ±20 µA pulse read 24.944 and 24.946 kOhm.
- An absolute charge needs Zt at the operating temperature. It can be found once at start-up
  with a known test current into elec, or by comparing against another res_high_po resistor on
  the same die.

Design targets not met
~~~~~~~~~~~~~~~~~~~~~~

These figures of the design plan are not met. No row of the specification depends on them, and
each stays listed in signoff/pending.

- The trim step is 0.2026 mV at ff_hot (``make yield``) and up to 0.2078 mV over 100 seeds
  there (``make montecarlo``), and 0.2062 and 0.2006 mV at two crossings (ff at 1.62 V and 70 C,
  and ss at 70 C, both with low passives, ``make crossings``), against the 0.2 mV design target.
  This adds under 4 µV to the residual offset.
- The op-amp's open-loop unity-gain frequency with 2 pF is 7.76 MHz at ss_cold (opnoise bench,
  extracted leaves) and 6.95 and 9.80 MHz at sf and ff, 0 C with high passives (``make
  crossings``), under the 10 MHz target of the crossings (10.70 MHz at ss_hot, where the plan
  sets it). The slowest settling edge stays at 3.8 µs or less.

Layout
------

.. figure:: meason_channel_layout.png

   meason_channel, the whole analog channel as one hard macro of 274.4 × 240.7 µm (0.0660 mm²),
   drawn by scripts/layout/meason_channel.tcl (``make layout``, which also writes the LEF
   abstract build/lef/meason_channel.lef, pictured by ``make layout-png``). The core sits in
   the middle with the switches, the feedback network and the comparator in the empty corners
   inside its guard ring, the vcm decoupling over the trim DAC, the bias above the core and the
   kit-cell drivers in two rows beside it. DRC finds no error, LVS matches and the LEF check
   passes (``signoff run signoff/channel.toml``).

The macro's pins are met3 boxes 0.3 µm wide on its edges, and its supplies are met4 straps the
width of the macro. The search logic's block goes north of the macro, next to the logic pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - x from the west edge (µm)
   * - elec
     - south
     - met3
     - 58.70
   * - vcm
     - south
     - met3
     - 203.01
   * - out
     - south
     - met3
     - 206.71
   * - vss
     - south
     - met4 strap, y 0.2 to 1.8 µm
     - whole width
   * - run
     - north
     - met3
     - 54.35
   * - eval
     - north
     - met3
     - 65.39
   * - en
     - north
     - met3
     - 109.00
   * - t5 to t0
     - north
     - met3
     - 260.20 to 266.20, 1.2 µm apart
   * - strobe
     - north
     - met3
     - 267.40
   * - cmp
     - north
     - met3
     - 269.18
   * - vdd
     - north
     - met4 strap, y 208.9 to 210.5 µm
     - whole width

.. figure:: meason_core_layout.png

   meason_core (op-amp and trim DAC), 273 × 167 µm, drawn by scripts/layout/meason_core.tcl
   (``make layout``, pictured by ``make layout-png``). The input pair is a common-centroid array
   of two rows, ABBA five times each and mirrored, with the mirror load on the pair's axis and
   the trim DAC units in two rows under shared gate bands. DRC (KLayout's deck and Magic's rules)
   finds no error and LVS matches the schematic (``signoff run signoff/core.toml``).

.. figure:: meason_leaves_layout.png

   The drawn leaves, left to right: meason_bias (155.1 × 43.1 µm), meason_comp (20.1 × 18.0 µm),
   meason_feedback (68.7 × 35.4 µm), and the switches meason_tgate_in (13.3 × 8.7 µm), _sense
   (9.9 × 6.7 µm), _fol (18.5 × 6.7 µm) and _cal (7.7 × 7.7 µm), one script each in
   scripts/layout/ on a shared file of primitives (``make layout``, pictured by ``make
   layout-png``). The bias splits its output mirror about its reference device and folds Rref
   into 12 strips between dummies, the comparator draws its input pair as a cross-coupled quad
   with mirrored wiring, and the feedback network lays Rf between dummy strips beside two equal
   Cf units. DRC finds no error and LVS matches every leaf (``signoff run signoff/leaves.toml``).

.. figure:: meason_sar_layout.png

   meason_sar (the search logic) after the kit's OpenROAD flow on sky130hd (``make flow``,
   pictured by ``make flow-png``): 328 cells of 3,561 µm² (without fill and tap cells) on a
   102.9 × 102.9 µm die, with no routing, DRC or antenna violation.
