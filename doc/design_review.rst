Design review findings
======================

The plan of the channel was reviewed before any circuit was drawn (findings A to J), again
after the first cut and before the core was drawn (findings K to U), and once more with the
core drawn and the plan for the model, logic and flow in hand (findings V to Z), and with the
channel signed off and the plan for drawing it whole in hand (findings AA to AE), and with the
macro drawn (finding AH), and with the plan of the charge-balance integrator (findings AF, AG,
AI and AJ, whose fixes are partial while the integrator is built). Each finding
was fixed in
the plan, or its fix is marked partial with the reason. The table keeps the failing case, its
severity, the fix, and the run that covers it with its result.

- Results of A to J come from the first cut's sign-off run on the schematic (four corners).
- Results of K to U come from ``signoff run signoff/meason.toml`` and ``signoff run
  signoff/core.toml`` on the sources of this revision, at the five corners, unless another
  command is named. The op-amp and trim DAC (meason_core) are then drawn and extracted with
  capacitance only, and the other blocks are simulated from their schematics with estimated wire
  loads. signoff labels such a row "met on the schematic", because the bench holds schematic
  cells besides the extracted core.
- Results of V to Z come from the runs named in each row, on the sources of this revision, with
  the core extracted as above.
- Results of AA to AD come from the runs named in each row on commit b51fa05 (the sources of
  this revision but for documents, tables and pictures), with the core, bias, comparator,
  switches and feedback network drawn and extracted with capacitance only, and the kit cells
  from their SPICE netlists.
- The macro's results in rows AB and AE come from the runs named there on the channel macro
  (commit a193b4c and later), whose flat extraction every deck that instantiates the channel
  simulates.
- Row AH comes from the runs named there on the redrawn core and macro (the centred trim), with
  the same extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 45

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - A
     - A series input switch outside the loop sends part of each step into Cdl, which returns
       with a 6 us time constant, so a step settles in about 16 us.
     - high
     - The op-amp senses the electrode through sw_sense, which carries no current, and the
       signal current flows through sw_in into Rf.
     - step bench at ss_cold and ss_hot, every edge. Edges settle in 0.418, 0.492 and 0.438 us
       at ss_cold and 0.418, 0.502 and 0.438 us at ss_hot. The electrode moves by at most
       74 mV from vcm during the 100 ns current edges (elec_dev_mv) and is back within 2 mV
       of it in about 0.3 us.
   * - B
     - The middle edge, where the current reverses, is the slowest, and a 5 MHz bandwidth
       floor lets a failing design through.
     - high
     - Gain-bandwidth of at least 10 MHz at ss_hot, and the settling figure is the slowest of
       the three edges.
     - step bench (above): the middle edge is the slowest at every corner, 0.502 us at worst.
       The op-amp's gain-bandwidth with 2 pF is 14.5 MHz at ss_hot and 10.6 MHz at ss_cold
       (opnoise bench, gbw_mhz).
   * - C
     - A 35 uA class-A output stage cannot source 20 uA plus the charge of Cc, Cf and the load,
       and the swing needed is 0.22 to 1.40 V.
     - medium
     - A 60 uA second stage with 0.2 V across each output device.
     - step bench middle edge (above) and chain's zt_low_kohm: 27.84 kOhm at ss_cold and
       28.75 kOhm at ss_hot over 11 runs. At ss_hot the positive phase drives out down to
       0.232 V, so the low end of the swing has little margin there.
   * - D
     - While inn floats for half a clock after sw_fol opens, injected charge is integrated and
       becomes offset.
     - medium
     - Into evaluate, sw_cal closes before sw_fol opens, and out of evaluate sw_cal opens before
       sw_fol closes. Kit gates make both phases from eval.
     - chain's final code against the best code of a follower sweep over all 64 codes
       (``signoff sim signoff/meason.toml codes --corner C --samples 0``), plain runs: 34 and 34
       at tt, 41 and 41 at ff_hot, 30 and 30 at ss_cold, 36 and 36 at ss_hot.
   * - E
     - A sign-only search ends up to one LSB from the trip point.
     - medium
     - A half unit of DAC current during evaluate only, so the code left in run mode is the
       nearest one.
     - chain with 10 seeds at every corner: the residual offset is at most 0.102 mV (tt),
       0.090 mV (ss_cold), 0.082 mV (ss_hot) and 0.070 mV (ff_hot), against 0.6 mV. The
       offset bench measures the half unit at 0.080 to 0.092 mV, 0.46 to 0.52 LSB. The model's
       test (tests/test_model.py) sweeps the offset over the whole range in steps of 0.01 LSB
       and finds at most half an LSB left, and the logic bench finds the nearest code at every
       quarter-LSB step past both ends.
   * - F
     - The trim range shrinks at cold, and a search that ends at code 0 or 63 raised ready
       with no flag.
     - medium
     - Unit current sized for +-5 mV at 0 C (at most 0.2 mV a code at 70 C), and sat raised at
       code 0 or 63.
     - offset bench at codes 0 and 63, 10 seeds: about mid-scale the range is -5.8 to +5.6 mV
       at ss_cold (means), and the LSB is at most 0.184 mV at ss_hot. At ff_hot the
       systematic offset of -1.8 mV shifts the range, so the highest code corrects only
       +2.8 mV in the worst seed. No seed ended at a rail (chain codes 26 to 47). The logic's
       sat flag is checked at code 63 in ``make test`` (tests/cases/sar_restart_tb.sv).
   * - G
     - en toggled after ready left ready high over a dead or restarting bias.
     - medium
     - en low acts as a reset in the logic, and the bias start-up is gated by en.
     - Icarus case tests/cases/sar_restart_tb.sv in ``make test``: en low drops ready and run
       at once, and the search runs again to the nearest code (8 checks pass). The bias bench
       restarts through en at a steady supply in 3.6 us at ss_cold and 2.5 us at ff_hot. The
       en pulse has not been run in the chain bench.
   * - H
     - gm1 of 540 uS was not reachable at 21 uA, and the op-amp noise left no room for the
       flicker noise of the NMOS load.
     - medium
     - Tail of 2 x 28 uA for gm1 of at least 450 uS at ss_hot, and a load with at least 1.2
       times the pair's gate area.
     - opnoise bench at ss_hot: 11.94 nV/rtHz at 10 kHz against 12 (pair 9.46, load 6.47,
       second stage 1.86). gm1 is 414 uS at ss_hot and 339 uS at ss_cold, under the 450 uS of
       the plan, because the bias current falls to 0.91 and 0.71 of its typical value at those
       corners. The row is met, with little margin at ss_hot.
   * - I
     - A pair sized for flicker noise puts 4 to 6 pF on inn, a pole behind sw_fol near the
       follower's crossover.
     - medium
     - sw_fol at most 1 kOhm at ss_cold, and the follower's phase margin of at least 45 deg
       counted with it.
     - loop bench, follower through the real sw_fol: 76.9 deg at ss_cold (77.3 at tt, 79.9 at
       ss_hot, 70.6 at ff_hot). sw_fol measures 854 Ohm at ss_cold (tgate bench). The
       follower settles a 10 mV step to 1% in 0.20 us (follower bench at ss_cold, which puts a 1 kOhm
       resistor in place of sw_fol and gives 68.6 deg there), well within
       the three clocks, and the chain's final codes match the code sweep (D). With the core
       drawn, sw_fol is three times wider (281 Ohm at ss_cold) and the follower bench carries
       the channel's own switches (see the follower margin under V to Z).
   * - J
     - The bias bench carried about 2 reference gates on vbp while the channel hangs about 23
       and the trim DAC, so a slewing start-up could be far slower in the channel.
     - low
     - The bias bench loads vbp as the channel does, and the wait grows to 20 clocks.
     - bias bench with a real meason_core on vbp: the reference is within 2% at 13.2 us at
       ss_cold and ss_hot (11.1 us at ff_hot), against 25 us. The chain reaches ready at
       79.55 us at every corner. The tail current at the first trial has not been printed.
   * - K
     - The op-amp's noise at 10 kHz read 12.77 nV/rtHz at fs_hot (kit's fs, 1.62 V, 70 C, high
       passives) against 12, with about 5.4 nV/rtHz in no printed share.
     - high
     - The missing share was the bias reference's noise on the tail. At fs the pair kept only
       0.19 to 0.24 V of drain-source voltage and db sat 44 mV below da, so tail noise reached
       the output as a differential signal. The pair is now 2.5 um long with its wells on vdd,
       the tail carries 18 reference units (68 uA) with the DAC unit current scaled to match,
       and the second stage's width centres db on da. The opshares bench prints every group.
     - opamp_noise on the extracted core at the five corners, in both configurations: 10.35
       nV/rtHz at ss_hot (worst), 10.19 at fs_hot, 10.07 at ss_cold, 9.21 at tt, 8.78 at
       ff_hot. Shares at 10 kHz at fs_hot (``signoff sim signoff/meason.toml opshares
       --schematic --corner fs_hot``): pair 8.01, load 6.07, DAC units 1.32, bias 1.24, second
       stage 0.95, tail 0.21, total 10.26. Worst crossing 10.55 at sf, 1.62 V, 70 C, high
       passives (``make crossings``). Supply current 135.4 uA at tt.
   * - L
     - In the -20 uA phase at 1.62 V with high resistors, out sat at 1.385 V and the electrode
       stayed 2.0 mV (ss_hot) and 3.4 mV (fs_hot) off vcm, and the middle edge settled in
       2.47 us at fs_hot.
     - high
     - More first-stage gain (the longer pair with its wells on vdd, db centred on da), which
       takes the loop gain to 71.5 to 74.3 dB. The class-A output stage is kept. The step bench
       prints the electrode against vcm on each plateau and the shift of each driven plateau
       from the zero-current one (elec_shift_mv), since calibration trims the offset at zero
       current.
     - step bench at the five corners: the shift is at most 0.60 mV (fs_hot), 0.54 mV at
       ss_hot, and the middle edge at fs_hot settles in 0.46 us. The raw -20 uA plateau reads
       -0.93 mV at fs_hot, of which -0.34 mV is the untrimmed offset of the mid-scale code.
       At the crossings the shift stays under 1 mV (``make crossings``).
   * - M
     - The systematic offset moved from +0.5 mV to -2.5 mV over corners and drifted about
       40 uV/K after calibration, set by the nfet_01v8 second stage against the lvt mirror.
     - medium
     - Partial. A second stage of nfet_01v8_lvt at the mirror's current density cannot sink
       80 uA at out = 0.23 V (the electrode sat 8.3 mV off vcm at fs_hot), so the second stage
       stays nfet_01v8 near weak inversion, sized so that db sits on da. The higher first-stage
       gain divides what is left. The unmatched type stays listed in signoff/pending.
     - ``make montecarlo``, 100 seeds at each corner on the extracted core: mean untrimmed
       offset -0.63 to +0.32 mV, sigma 0.30 to 0.31 mV, worst -1.46 mV (ff_hot), and at least
       4.50 mV of trim range left on each side in every seed. Drift at a fixed code is -7.1
       uV/K at tt, -7.2 at ss_hot and -7.8 at ff_hot (``signoff sim signoff/meason.toml offset
       --corner tt,ss_hot,ff_hot --samples 0 --at temp=0,27,70``).
   * - N
     - ``make test`` needed pytest and numpy, which only .ci/run installed.
     - medium
     - ``make all`` and ``make test`` install the pinned packages of requirements.txt into a
       virtual environment in build/venv, because Debian's python3 refuses pip outside one, and
       the scripts of the make targets and benches run with its python.
     - ``make test`` in a clean clone with an empty HOME and Debian's python3 first on the PATH:
       194 passed. The step and model benches at tt (``signoff sim``) with the same PATH ran
       their scripts from build/venv.
   * - O
     - Series strings of shared-node multi-finger devices cannot be drawn so that LVS matches.
     - medium
     - One unit subcircuit (a single pfet_01v8_lvt, W = 1 um, L = 14.3 um) for each drawn unit,
       the half unit as two units in series, and the five drawn dummies as instances.
     - LVS of meason_core in ``signoff run signoff/core.toml``: match.
   * - P
     - CI took 126 CPU-minutes, and an extracted core could push it past its limits.
     - medium
     - Capacitance-only extraction, a smaller drawn core (Q), and the CPU time reported.
     - The chain deck takes 44 s of CPU a run on the extracted core. ``signoff run
       signoff/meason.toml`` took 38.8 CPU-minutes (5.3 minutes on 8 cores). CI's total is in
       the README.
   * - Q
     - Drawn as first planned, the core would extract as about 1,500 MOS and the chain would take
       about 12 CPU-minutes a run.
     - high
     - DAC units as single long devices (84 DAC devices), pair fingers of 25 um, the chain
       timed before drawing.
     - The extracted core holds 235 MOS, three MIM units and one resistor. The chain takes 25 s
       of CPU on the restructured schematic and 44 s on the extracted core, against 120 s.
   * - R
     - The kit's fs moves thresholds only, so gm1 alone could not buy the noise back.
     - high
     - Finding K's fix, and sf at 1.62 V, 70 C with high passives among the crossings.
     - ``make crossings``: every row that the crossing benches measure (noise, op-amp noise,
       phase margin, settling, bias start-up) is met at all seven crossings on the extracted
       core. opamp_noise reads 10.55 nV/rtHz at sf, 70 C and 10.46 at sf, 0 C. The chain was
       not run at the crossings.
   * - S
     - The planted Miller slip edited a schematic that nothing simulates once the core is drawn.
     - medium
     - The circuit fault moves to the channel, which stays schematic: sw_sense taps fb instead
       of the electrode. The Miller slip becomes the layout fault (the plate strapped to vss).
     - faults checks: meason 1 of 1 (settling missed at ss_cold), core 1 of 1 (LVS finds the
       plate on vss).
   * - T
     - Device probes inside the drawn core void every run on its extraction.
     - medium
     - bench/opnoise.sp reads node voltages only. gm1 and the noise shares come from
       bench/opshares.sp, run with ``--schematic``.
     - opamp_noise on the extracted core: met at the five corners in both configurations.
   * - U
     - Undropped dummies and a 33 um MIM request (cut to 30 um by the generator) break LVS.
     - medium
     - Pair dummies are tied gate, drain and source to the tail and mirror dummies to da or db,
       so LVS drops them, and the DAC's dummies are in the schematic. Cc is three MIM units of
       23.5 um, the same in the schematic.
     - LVS of meason_core: match, with zero DRC errors in KLayout's deck and Magic's rules.
   * - V
     - rtl/meason_sar.sv cleared its reset synchroniser on two asynchronous edges (rst_n and en)
       in one process, which Icarus accepts but Yosys and read_slang reject, so no netlist could
       be made.
     - high
     - rst_n and en are combined by an AND ahead of the synchroniser, its only asynchronous
       clear. en low still clears run, ready and eval at once.
     - The flow bench: synthesis through read_slang, place and route with no violation. The
       chain at tt (plain run, extracted core) gives ready at 79.549 us, code 32 and 0.069 mV
       both before and after the change. The logic bench's six en cases pass.
   * - W
     - The extracted chain holds most of CI's time, and a time given without its machine says
       little, because machines here differ by about three times.
     - medium
     - Every time in the docs names its machine's core count or is a ratio of one run. The model
       bench stays under one CPU-minute a corner, the logic bench under one, the flow under ten.
       .ci/run prints its CPU and wall time.
     - .ci/run on a clean clone of commit 98928ef with CI=true and an empty HOME, on an 8-core
       machine: 7.3 minutes of wall time and 42.4 CPU-minutes, of which the channel's spec
       checks took 295 s of wall time. In that run the model bench took 6.7 to 7.8 s of CPU a
       corner (its cpu_s figure), the logic bench about 2 s and the flow bench about 3 s; the
       flow itself took 104 s of CPU and 83 s of wall time at NUM_CORES = 2 on the same machine
       with other jobs running. The chain's rows keep their meaning (offset at 100 us, both
       pulse phases), and no run was cut.
   * - X
     - The integrated noise alone passes a model with no flicker term, a wrong noise gain or a
       doubled en², all within 1.5 dB. The planned model fault (sw_cal closed in run mode) was
       estimated at 1.5 to 1.75 dB, a thin catch.
     - medium
     - The model bench also prints the density's spot errors at 100 Hz and 10 kHz, and the
       model's noise equation has tests with known answers (white only, flicker only, and
       \|1/Zs + 1/Zf\|² against a resistor pair worked by hand). The fault is aimed at
       model_noise, because it reads far above the estimate.
     - model bench at the five corners (``signoff run``): noise_error_db 0.03 to 0.12 dB, spot
       errors -0.24 to -0.49 dB at 100 Hz and +0.23 to +0.27 dB at 10 kHz, all of the model
       against the channel's .noise with the extracted core. The fault (sw_cal's gate lines
       swapped, so it stays closed in run mode) reads 22.5, 13.9, 16.1, 26.0 and 17.7 dB at tt,
       ss_cold, ss_hot, ff_hot and fs_hot, with spot errors of -16.8 to -30.4 dB at 100 Hz
       (model bench on a patched copy of this revision). The estimate counted only the noise gain and missed
       the current en/Ron,cal that the electrode must supply through sw_cal. The faults check
       catches it on model_noise. tests/test_model.py holds 56 cases: known answers, and missing or garbled parameters.
   * - Y
     - The stock flow repairs hold to a margin of zero without the 5% derate, and "setup and
       hold" leaves out removal, which the combined reset makes a tight minimum check.
     - medium
     - set_timing_derate (late 1.05, early 0.95) in the SDC that the flow reads,
       HOLD_SLACK_MARGIN = 0.05 ns, CORNERS = slow fast, and slack printed as the worst of setup,
       hold, recovery and removal at each corner alone, on the one parasitic file of sky130hd's
       RC rules (rcx_patterns.rules).
     - flow bench on the routed block, parasitics from OpenRCX with rcx_patterns.rules: at the
       slow corner (ss_100C_1v60) setup 483.8, hold 0.694, recovery 499.8 and removal
       0.470 ns, the worst being removal; at the fast corner (ff_n40C_1v95) setup 484.4, hold
       0.214, recovery 499.9 and removal 0.230 ns, the worst being hold on the synchroniser's
       second stage. slow_slack_ns = 0.470, fast_slack_ns = 0.214, violations = 0 (DRC
       markers, antenna nets and unrouted nets).
   * - Z
     - strobe stays high half a clock after eval falls, so a check that strobe comes only inside
       evaluate fails against the RTL as written.
     - low
     - The logic bench checks the window as built. The SR latch holds cmp, so the circuit needs
       no change.
     - logic bench: on every strobe, it rises at a falling clock edge with eval high, 3.5 clocks
       after eval rose, eval falls at the next rising edge, and strobe falls one clock after it
       rose. Six strobes a search, none with cal_en low or en low. failures = 0 (52,790
       checks).
   * - AA
     - Every configuration must include the locked limits file of its own name, and only meason
       and core had one, so a configuration of the drawn blocks would end SIGNOFF FAIL. A 15 mV
       limit on the comparator's trip point was also about 2.6 sigma of its offset, so a miss
       over 10 seeds was likely while the integrator gain makes 30 mV cost under 0.1 mV.
     - high
     - signoff/leaves.toml lists the seven drawn leaves and includes the locked
       signoff/leaves.limits.toml (corners only). Its rows are the project's own: bias start-up,
       the comparator's trip point at most 30 mV over 10 seeds at tt, ss_cold, ss_hot and
       ff_hot from a bisection deck (bench/comp_trip.sp), the four switches' on-resistance and
       Rf plus sw_in. signoff/channel.limits.toml is copied for the macro, whose configuration
       is not built yet (listed in signoff/pending).
     - ``signoff run signoff/leaves.toml``: lock 2 of 2 passed, DRC and LVS 7 of 7, the planted
       latch strap fault caught by LVS, SIGNOFF PASS. Trip point -13.1 to +16.1 mV over the 40
       runs, worst at ss_cold sample 8, sigma 8.8 mV at tt (``signoff sim signoff/leaves.toml
       trip --corner tt``), so the limit is 3.4 sigma. Bias start-up 10.6 to 13.5 us, on-resistance
       443 (sw_in), 896 (sw_sense), 298 (sw_fol) and 1640 Ohm (sw_cal) at ss_cold, Rf plus sw_in
       21.9 to 29.1 kOhm, all on the extracted leaves.
   * - AB
     - The follower read 47.0 deg at ff_hot and 45.9 deg at ss, 70 C with low passives,
       extracting the core alone took about 8 deg from it, and the macro adds wiring on inn and
       out. LVS refuses ideal elements, so the leaves' estimated wire loads had to leave their
       schematics.
     - high
     - Second stage three times wider (W = 39 um in six fingers) with Rz shortened to 20 um,
       and the pair's wells on the tail (the second supply-rejection attempt, finding AC). The
       leaves lose their wire-load capacitors, their extractions carry their own wiring, and the
       routes between them stay as channel-level loads in meason_channel.spice until the macro
       is drawn. The reading of the follower on the macro itself comes with the macro.
     - loop bench in ``signoff run signoff/meason.toml`` on the extracted leaves: follower
       67.7 (tt), 70.0 (ss_cold), 70.7 (ss_hot), 60.0 (ff_hot) and 69.0 deg (fs_hot);
       ``make crossings``: 59.2 to 72.9 deg at the seven crossings, least at ff, 1.62 V, 70 C.
       Every row of signoff/meason.toml is met (SIGNOFF PASS), with the slowest settling edge
       3.48 us at ss_cold (3.79 us at sf, 0 C with high passives). The shorter Rz lowers the
       open-loop unity-gain frequency at two cold points under the crossings' 10 MHz target
       (listed in signoff/pending).
       On the macro, drawn with inn under 15 um of strap and listed with its layout in
       signoff/meason.toml, the follower's closed-loop peaking (bench/peaking.sp, row
       follower_peaking at most 2.34 dB, the peaking of two poles with 45 deg) reads 0.39 to
       0.77 dB at the five corners (``signoff sim signoff/meason.toml peaking``) and 0.32 to
       1.49 dB at the seven crossings, worst at ss, 0 C with low passives, the two-pole
       equivalent of 50.2 deg (``signoff sim bench/crossings.toml peaking``). The same bench on
       the separate leaves read 1.47 dB there. A run's netlists show that the decks of the
       chain, noise, step, psrr, peaking and model's channel noise hold only the macro's
       extraction, and the block benches each leaf's own. ``signoff run
       signoff/meason.toml`` on commit 8d8173e: every row met on the macro, with the residual
       offset at most 0.191 mV (ss_cold sample 5; the flat extraction orders its devices anew,
       so the seeds draw other mismatch than on the leaves), input current noise 0.715 nA
       (fs_hot), settling 3.47 us (ss_cold), ready at 79.56 us, 137.0 uA at tt and Zt 21.9 to
       29.0 kOhm. Its faults check then missed the two channel faults, which patched the
       schematic that the decks no longer simulate; both now patch the macro's script and are
       caught (``signoff run signoff/meason.toml --only faults``: 3 of 3).
   * - AC
     - A vbp that stops following vdd, and a resistor and MIM between vdd and the wells, cannot
       raise the supply rejection; the first attempt (wells on the tail) was held back by the
       pair's drain headroom at fs_hot.
     - medium
     - Attempt 2: wells on the tail with the wider second stage, whose lower gate level gives
       the pair its headroom (drawn into the core). Attempt 3: a tail with a lower saturation
       voltage (reference PMOS, M5 and M7 twice as wide, DAC units 7 um), judged on the
       schematic and not drawn. Both are recorded in doc/failures.rst.
     - psrr row in ``signoff run signoff/meason.toml``: 61.45 (ss_cold) to 70.93 dB at the
       mid-scale code, met. ``signoff sim signoff/meason.toml psrr --at code=24,40``: code 40
       gives 54.99 dB at ss_cold, 60.16 at ss_hot, 60.83 at fs_hot, 64.59 at tt and 67.04 at
       ff_hot; code 24 gives 65.4 to 85.8 dB. ``make crossings``: 56.85 to 73.42 dB, three
       crossings under 60 dB. Attempt 3 gave 61.3 and 54.8 dB at ss_cold (codes 32 and 40) on
       the schematic. Unmet at code 40, listed in signoff/pending with these figures.
   * - AD
     - The budget counted only the chain's extra nodes: the comparator's block bench over
       seeds, a macro offset row with seeds and the DRC, LVS and extraction of new layouts were
       left out.
     - medium
     - The comparator's row uses a bisection deck of a few tens of strobes at a 1 ns step
       instead of the 166 us block bench. Seeds stay on the leaves and the chain. The extracted
       comparator and the extracted leaves were timed before the rows were set.
     - One trip-point run on the extracted comparator took 4 to 6 s of CPU (one ngspice thread,
       8-core machine). One chain run with the bias, switches and feedback network extracted
       (the comparator was not drawn yet) took 1.37 times the CPU of one on the extracted core
       alone, the two run side by side (75.5 against 55.1 s). ``signoff run
       signoff/leaves.toml`` took 66 s of wall and 284 s of user CPU on 8 cores. ``.ci/run`` on a clean
       clone of commit dd7171b with an empty HOME: 189 tests passed, all three sign-offs SIGNOFF
       PASS, 9.7 minutes of wall time (584 s) and 54.5 CPU-minutes (3,205 s user, 66 s system)
       on 8 cores, under the 150 CPU-minute budget. CI was not run on a 2-core machine; its CPU
       time alone puts such a run at 27 minutes of wall time or more. With the channel macro,
       one chain run on its flat extraction took 64.7 s of CPU at tt (8-core machine), and
       ``.ci/run`` on a clean clone of commit e7a45b2 took 796 s of wall time and 74.4
       CPU-minutes on 8 cores, 194 tests passed and all four sign-offs SIGNOFF PASS.
   * - AE
     - The channel's 25 kit cells make a row about 40 um long, so with a tap cell only at each
       end the middle cells' diffusion lies about 20 um from a tap, past rule LU.3 (15 um).
     - medium
     - The drivers stand in two rows above the core, away from the input pair, with cells apart
       where a via stack needs room and one nwell and rail pair drawn over each row. The switch
       phases' row has five tap cells at most 9.2 um apart, and the bit drivers' row a tap cell
       before every pair of inverters, 4.6 um apart.
     - ``signoff run signoff/channel.toml``: DRC (KLayout's deck and Magic's full rules, with
       the row cells between taps) finds no error, LVS matches, the LEF check passes and the
       planted fb strap fault is caught by LVS, SIGNOFF PASS. Magic's own full DRC in the
       layout script (MEASON_DRC=1) reports 0 rules broken.
   * - AF
     - The integrator's search runs beside the channel's, whose out swings to a rail during
       evaluate and would push up to 3.4 uA into xi through Ri. The integrator's comparator
       offset is divided only by its gain over the evaluate window.
     - high
     - Partial. The integrator's op-amp (meason_intamp) reaches a gain of 156 to 293 over the
       3.5 us evaluate window at the five corners and trims to 0.08 mV or less on the nominal
       die. Ri with sw_ri, open while run is low, is not on the main branch yet.
     - ``signoff sim signoff/meason.toml intamp`` at the five corners on the schematic:
       eval_gain 156 (ss_cold) to 293 (ff_hot), residual -0.08 to +0.05 mV. The chain over the
       seeds with both trimmed residuals is not run, because the integrator is not in the chain.
   * - AG
     - The locked supply_current row counts every device on vdd, and the channel alone draws
       147.9 uA at tt against 160 uA.
     - high
     - Partial. meason_intamp draws 5.27 uA at tt (its bias, DAC and both stages), and the
       reference packets cost about q_ref times 2 MHz, 2.5 to 3 uA.
     - ``signoff sim signoff/meason.toml intamp --corner tt``: idd_ua 5.27. The supply row with
       the integrator in the chain is not run.
   * - AH
     - The second stage (nfet_01v8) does not match the lvt mirror in type, so da sat 0.05 to
       0.22 V above db and the pair's output conductance turned that into -0.27 to -1.94 mV of
       systematic offset. The nominal die calibrated to codes 34 to 41 and drifted -8.6 to
       -10.9 uV/K. Matching M6 to the mirror costs the follower (about 10 pF on db) or the noise.
     - medium
     - The lvt stacks take a fixed share of the pair current from a replica bias on g (MPg, MPc
       and two stack fingers), and an nfet_01v8 diode pair M8, M9 (39/20 um) carries and mirrors
       the rest, so da sits at db's level at every corner. MPc holds the replica's drain near the
       tail, so the share holds at 1.62 V. The attempts before it are in Design failures,
       "Centred trim".
     - ``signoff sim signoff/meason.toml offset opnoise loop step peaking psrr bias chain
       --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0`` on the redrawn core and macro:
       untrimmed offset -0.161 to +0.081 mV (extracted leaves), chain codes 31 to 33 with
       residual at most 0.093 mV, psrr 76.04 to 87.16 dB at the codes the trim search finds
       (32, 32, 32, 33, 32, extracted macro), op-amp noise at most 11.69 nV/rtHz, follower
       peaking at most 0.94 dB, settling at most 3.50 us and supply current 147.9 uA at tt.
       The crossings, the drift and the seeds are in doc/crossings_table.rst,
       doc/yield_table.rst and doc/montecarlo_table.rst.
   * - AI
     - A count that moves one step a clock needs q_lsb above 20 pC at 1 MHz, while a MIM packet
       on a level that follows vdd spans 0.80 to 1.23 of its typical value over the crossings.
     - medium
     - Partial. The logic issues a packet in every half clock (pka on rising edges, pkb on
       falling edges) and counts every packet delivered, each sign read on the edge that ends
       its half clock. The analog capture of the sign was added after the first logic left half
       a clock of excess delay in the loop (doc/failures.rst).
     - ``signoff sim signoff/meason.toml logic``: 0 failed checks of the self-checking testbench
       (frames back to back, overflow both ways, count equal to the packets delivered, the
       behavioural loop within 1.97 packets). The q_lsb rows on transistors are not run.
   * - AJ
     - A 1 ms frame over the seeds does not fit CI.
     - medium
     - Partial. The model holds the count equation (zero-input charge (Vr2 − Vr1)·T/Zt) with
       known-answer tests, for use with the chain's two trimmed residuals. On transistors the
       integrator costs more than the finding assumed, so even the frame bench at the five
       corners does not fit CI yet (doc/failures.rst, "Simulation cost").
     - ``make test`` (tests/test_model.py, tests/test_zero_charge_post.py). No frame ran on
       transistors through its end.
   * - AK
     - The fast timing view carried the slow corner's delays and header (clk to trim[5] 2.18
       against 0.79 ns).
     - low
     - Each view is written in its own corner's session.
     - Views bench: worst arc −3.6% fast, −2.9% slow, headers match.
