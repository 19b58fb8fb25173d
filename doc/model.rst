Model of the channel
====================

The model (model/meason_model.py) describes the channel with a handful of parameters that are
fitted at each corner from block runs. It covers the input current noise, the offset trim and
its search, and the effect of the op-amp's finite gain. The long calibration-yield Monte Carlo
runs on it.

Equations
---------

Noise. The op-amp's input voltage noise is en² = en_w² (1 + f_c/f), and sw_sense adds
4kT·Ron,sense to it. With the source impedance Zs (the 10 kOhm load or the Randles electrode)
and Zf = (Rf + Ron,in) ∥ 1/(s·Cf), the input current noise is

   in²(f) = en²(f)·\|1/Zs + 1/Zf\|² + 4kT·Re(1/Zf) + 4kT·Re(1/Zs)

integrated from 10 Hz to 100 kHz. The loop gain cancels from every input-referred term.

Offset and trim. A set bit steers its units into the diode side of the mirror, which raises out,
so the follower's offset at a code is

   Vr(code) = Vos + (code − 32)·LSB·(1 + ε(code)),   Vos = Vsys + Vmm

with LSB positive as the offset bench measures it. ε comes from the mismatch of each bit's units.
In evaluate the half unit adds Vh (about −LSB/2) and the op-amp integrates, so out − vcm at the
strobe is (Vr + Vh + vn)·(1 + 2π·GBW·Teval). cmp is high when that exceeds the comparator's
offset, and a high cmp clears the trial bit, as in rtl/meason_sar.sv. The search runs from bit 5
to bit 0 and raises sat at code 0 or 63. vn is the op-amp's noise averaged over the 3.5 us
evaluate window.

Finite gain. Zt = (Rf + Ron,in) / (1 + (1 + (Rf + Ron,in)/Zs)/A0), and the loop's crossover is
the highest frequency where A(f)·Zs/(Zs + Zf) falls through 1, with a one-pole A(f) from A0 and
GBW.

Charge balance. The integrator turns out − vcm into a current through Ri and counts packets of
q_ref that balance it, so one count is q_lsb = q_ref·Rin/Zt of electrode charge, where Rin is Ri
with whatever else carries the integrator's input current in series. A frame of length T with
electrode charge Q counts

   N = (Q − (Vr1 − Vr2)·T/Zt) / q_lsb

before its last step, where Vr1 is the channel's trimmed residual (out above vcm) and Vr2 the
integrator's (xi above vr). The count differs from N by what is left on Ci at the end of the
frame. With no input, a frame reads (Vr2 − Vr1)·T/Zt, so 0.1 mV of residual reads 4 pC in 1 ms.
The balance of a biphasic pulse is the net count over the count of its first phase. The
integrator's own search follows the search equation above with its own LSB and its gain over
the evaluate window. These functions (q_lsb, input_offset_current, frame_count,
zero_input_charge, balance) have known-answer tests in tests/test_model.py and are not yet
compared with a transistor-level frame.

Model bench
-----------

The model bench is a command (scripts/model_bench.py) that runs three decks from bench/model at
the corner, with signoff's header and cells, so meason_core is the extraction and the other
blocks are schematics:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - core.sp
     - meason_core as a follower with meason_bias, .noise from 10 Hz to 1 MHz, then .op at
       codes 32, 33, 31, 0 and 63 and with the half unit on. An open-loop copy with its own bias,
       closed at DC only, .ac.
     - en_w and f_c (least squares on the relative error of en² over 10 Hz to 1 MHz), Vsys, LSB
       (from codes 0 and 63), the steps at codes 32 and 33, Vh, A0 (at 1 Hz) and GBW (\|A\|·f at
       100 kHz)
   * - passives.sp
     - meason_feedback behind a closed sw_in with out held at vcm, .ac. sw_sense and sw_cal
       closed at vcm with 1 uA through each, .op. Switch gates from the kit inverters.
     - Rf + Ron,in (at 100 Hz), Cf (at 1 MHz), Ron,sense
   * - channel.sp
     - The channel in run mode as the noise bench builds it (bench/run_mode.inc), with the
       10 kOhm load, .noise from 10 Hz to 100 kHz
     - the transistor reference

The bench prints every parameter, both integrated figures, noise_error_db (the row model_noise),
the spot errors of the density at 100 Hz and 10 kHz, and equation_error_db, the largest error
over the band when the follower's own spectrum replaces the fitted en. It writes both densities
to model_noise_density.txt in its run folder. It prints its own CPU time with ngspice's as
cpu_s, 6.7 to 7.8 s a corner in the run below on an 8-core machine. Each deck writes its results
with wrdata into files that are removed before the run, so a failed analysis leaves no old
value, and any ngspice error, missing file or failed fit stops the bench with a non-zero exit.

Results
-------

The model bench in ``signoff run signoff/meason.toml`` (run by .ci/run on a clean clone of commit
98928ef), with the extracted core, gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
   * - en_w (nV/rtHz)
     - 8.09
     - 9.18
     - 9.39
     - 7.32
     - 9.15
   * - f_c (kHz)
     - 4.67
     - 3.40
     - 3.67
     - 6.50
     - 3.97
   * - Rf + Ron,in (kOhm)
     - 24.95
     - 28.04
     - 28.96
     - 21.92
     - 29.12
   * - Cf (pF)
     - 2.19
     - 2.35
     - 2.40
     - 1.97
     - 2.43
   * - Ron,sense (Ohm)
     - 234
     - 845
     - 602
     - 141
     - 505
   * - A0 (dB)
     - 75.8
     - 74.8
     - 75.2
     - 76.2
     - 74.6
   * - GBW (MHz)
     - 23.7
     - 15.0
     - 18.3
     - 37.1
     - 19.4
   * - Vsys (mV)
     - -0.069
     - 0.337
     - -0.166
     - -0.612
     - -0.341
   * - LSB (mV)
     - 0.1770
     - 0.1789
     - 0.1898
     - 0.1942
     - 0.1878
   * - Step from code 31 to 32 (mV)
     - 0.1764
     - 0.1780
     - 0.1892
     - 0.1937
     - 0.1874
   * - Half unit (mV)
     - -0.0862
     - -0.0879
     - -0.0922
     - -0.0933
     - -0.0906
   * - Input noise, model (nA rms)
     - 0.6506
     - 0.6572
     - 0.6993
     - 0.6805
     - 0.6917
   * - Input noise, transistors (nA rms)
     - 0.6458
     - 0.6479
     - 0.6925
     - 0.6782
     - 0.6868
   * - noise_error_db (dB)
     - 0.065
     - 0.124
     - 0.084
     - 0.030
     - 0.062
   * - Density error at 100 Hz (dB)
     - -0.35
     - -0.24
     - -0.30
     - -0.49
     - -0.35
   * - Density error at 10 kHz (dB)
     - 0.23
     - 0.27
     - 0.25
     - 0.23
     - 0.24
   * - equation_error_db (dB)
     - 0.049
     - 0.049
     - 0.040
     - 0.059
     - 0.061

The model's noise agrees with the transistors within 0.124 dB against the specification's
1.5 dB. Fed with the follower's own spectrum, the equation follows the channel's density within
0.06 dB over the band. The follower with its bias therefore holds all the op-amp noise that the
channel shows, and the 2 pF load, the comparator and the open switches add nothing visible. The
remaining error is the shape of en. Below about 300 Hz the follower's spectrum falls slightly
faster than 1/f (en² goes as f^-1.14 from 10 to 100 Hz at tt), and above 100 kHz it rises again,
so the fitted curve lies 1.8 dB under the transistors at 10 Hz and up to 0.6 dB over them near
2 kHz.

Planted fault
-------------

tests/faults/cal_switch_gates_swapped.patch swaps the gate lines of sw_cal in the channel macro's
wiring (scripts/layout/meason_channel.tcl), so sw_cal stays closed in run mode. The op-amp then holds its noise voltage across sw_cal, and the
current en/Ron,cal has to come from the electrode, so the equivalent input noise becomes
en·((1 + Ron,sense/Ron,cal)·\|1/Zs + 1/Zf\| + 1/Ron,cal). The model's block runs do not use the
channel's wiring, so the model stays where it was and the transistor reference moves. The
faulted copy gives, on its macro's extraction (the faults check of ``signoff run
signoff/meason.toml --only faults`` on the sources of this revision):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
   * - Input noise, transistors (nA rms)
     - 9.07
     - 3.22
     - 4.50
     - 14.60
     - 5.83
   * - noise_error_db (dB)
     - 22.8
     - 13.8
     - 16.1
     - 26.5
     - 18.3
   * - Density error at 100 Hz (dB)
     - -26.5
     - -16.7
     - -19.5
     - -30.7
     - -21.5
   * - Density error at 10 kHz (dB)
     - -22.5
     - -13.5
     - -15.8
     - -26.0
     - -18.0

The row model_noise catches it at every corner, at least 12 dB past its limit.

Calibration yield
-----------------

``make yield`` draws 10⁵ power-ups a corner through the model's search, with a fixed seed. The
target first makes its own runs at the five corners: the model bench with 30 mismatch seeds and
its plain run, and the offset and comparator benches with the same 30 seeds, the offset bench
also at 0 and 70 C. Each power-up draws:

- Vmm from a normal law with the sigma of the offset bench's untrimmed offset, about Vsys of the
  model bench's plain run.
- The current error of each bit, with a sigma of σu/√(2^b) for bit b. σu comes from the model
  bench's seeds, from the step at the major carry (code 31 to 32), which moves 32 units against
  31 and so holds √63 unit sigmas.
- The LSB and the half unit, each with the relative spread of the offset bench's seeds.
- The comparator's offset, with the mean and sigma of the comparator bench's trip point.
- The op-amp's noise over each evaluate window (en averaged over 3.5 us), once a bit.

The integrator gain 1 + 2π·GBW·Teval comes from the model bench's GBW. After the search, the
residual is the follower's offset at the final code with the half unit off. For the drift at a
fixed code, each seed of the offset bench gives the slope of its mid-scale offset and of its LSB
between 0 and 70 C. A temperature change ΔT then moves the residual by ΔT·(s + T·λ), with s the
offset's slope drawn from the seeds' mean and sigma, T the trim term of that power-up and λ the
LSB's relative slope. The table gives the worse sign of ΔT. Charge injection of the switches
between calibrate and run, and the comparator's own noise, are not in the model.

.. include:: yield_table.rst

.. image:: yield_histogram.png

No power-up of the 10⁵ at any corner ends above 0.6 mV, and none ends at code 0 or 63. The
99.99% point of the residual is 0.177 to 0.209 mV, set by half an LSB and the step error at the
major carry. The comparator's offset of about 8.1 mV sigma, divided by an integrator gain of 336
to 783, moves the trip point by less than 25 uV. At the mid-scale code, where the nominal die now
trims, the offset drifts by -1.40 to -1.95 uV/K, so a change of 70 K, the whole temperature
range, keeps every power-up inside 0.6 mV (0.321 to 0.384 mV at the 99.99% point). The table
above is from one run of ``make yield`` on the redrawn core with YIELD_JOBS = 3, which took 49.7
minutes and 147 CPU-minutes on an 8-core machine, most of it in the 150 comparator runs. The
yield script takes the drift at mid-scale and does not add the slope of each power-up's own
trim current, so the drift of a die trimmed far from mid-scale is not in this table.
