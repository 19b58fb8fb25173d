Corners and mismatch
====================

The channel is signed off at five corners, each with vcm at half the supply. The op-amp and trim
DAC (meason_core) are drawn and extracted with capacitance only, and the bias, comparator,
switches and feedback network are simulated from their schematics with estimated wire loads.
Every figure on this page comes from that mix, unless it is marked schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ss_hot
     - ss
     - 1.62
     - 70
     - high
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low
   * - fs_hot
     - fs
     - 1.62
     - 70
     - high

Locked corners
--------------

The rows of the specification are in the README. The table below holds figures that no row
judges but the plan sets a target for, from plain runs of each bench at each corner
(``signoff sim signoff/meason.toml BENCH --corner NAME``) with vcm decoupled at the core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
     - Target
   * - Follower phase margin (deg), loop bench
     - 56.2
     - 62.6
     - 57.2
     - 47.0
     - 55.4
     - at least 45 at ss_cold
   * - Loop gain at DC (dB), run mode
     - 73.2
     - 71.4
     - 72.1
     - 74.3
     - 71.5
     -
   * - Electrode shift under 20 uA (mV), step bench
     - 0.40
     - 0.59
     - 0.54
     - 0.30
     - 0.61
     - under 1
   * - Slowest settling edge (us), step bench
     - 0.47
     - 3.05
     - 1.60
     - 0.33
     - 0.46
     - row: at most 10
   * - Supply current after calibration (uA), chain
     - 135.4
     - 92.7
     - 124.0
     - 212.5
     - 131.9
     - row at tt: at most 160
   * - Final trim code, chain
     - 32
     - 30
     - 33
     - 35
     - 34
     -
   * - Supply rejection at 1 kHz (dB), psrr bench
     - 62.4
     - 56.2
     - 59.1
     - 64.9
     - 62.6
     - stretch: at least 60

The follower's margin is lowest at ff_hot, where its crossover is highest (18.9 MHz). The chain
calibrates there: the plain run ends at code 35 with 0.030 mV of residual offset, and three
mismatch seeds (``--samples 3``) with at most 0.102 mV.

Crossings
---------

``make crossings`` runs each block's shortest bench once at seven crossings outside the locked
corners, defined in bench/crossings.toml: ff at 1.62 V and 70 C with low passives, ss with low
passives at 0 C and at 70 C (1.62 V), ff with high passives at 0 C and at 70 C (1.98 V), and sf
with high passives at 0 C and at 70 C (1.62 V). scripts/crossings_table.py judges each figure
against the specification's row or the plan's design target and writes the table below. The
chain was not run at the crossings.

- Every row that the crossing benches measure is met at every crossing: op-amp noise at most
  10.55 nV/rtHz (sf, 70 C), input current noise at most 0.694 nA, phase margin at least 70.8
  deg, settling at most 3.56 us and bias start-up at most 12.98 us.
- The trim step is 0.201 and 0.202 mV at ff, 1.62 V, 70 C and ss, 70 C with low passives,
  against the 0.2 mV design target. The residual budget grows by 1 uV.
- The follower's phase margin is 45.9 to 50.8 deg at the three crossings with low passives,
  where the Miller capacitor is smallest, and 57.3 to 65.4 deg at the others. It was 39.1 to
  42.1 deg there before the dummy gates went to the rails, sw_fol was widened and vcm was
  decoupled at the core (Design failures, "Calibration follower").
- Supply rejection (stretch) misses 60 dB at four crossings, down to 52.9 dB at sf, 0 C.

.. include:: crossings_table.rst

Mismatch
--------

``make montecarlo`` runs 100 fixed seeds of the offset bench at each corner, then 10 seeds of the
chain on another draw (``--seed 2``) at the corner with the largest trim step, which is ff_hot.
scripts/montecarlo_table.py writes the tables below. The untrimmed offset is at the mid-scale
code. Room up and room down are the further offset, in the worst seed, that the trim range could
still take on each side.

.. include:: montecarlo_table.rst

- The untrimmed offset has a sigma of 0.30 to 0.31 mV and a systematic part from -0.63 mV
  (ff_hot) to +0.32 mV (ss_cold). The trim range leaves at least 4.50 mV on each side, about 15
  sigma.
- The ten chain seeds at ff_hot end between codes 33 and 36 with at most 0.083 mV of residual
  offset, and none ends at code 0 or 63.

Drift after trim
----------------

The code is set once at power-up, so the offset then follows the temperature at a fixed code.
``signoff sim signoff/meason.toml offset --corner tt,ss_hot,ff_hot --samples 0 --at temp=0,27,70``
gives the slope of the mid-scale offset from 0 to 70 C: -7.1 uV/K at tt, -7.2 uV/K at ss and
-7.8 uV/K at ff. A channel trimmed at 27 C and warmed to 70 C therefore moves by about 0.3 mV,
which with the worst residual of 0.18 mV stays inside the 0.6 mV limit.
