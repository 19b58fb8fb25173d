Meason overrange: 40 uA biphasic pulse into the Randles electrode, twice the input range, and the recovery
.include bench/run_mode.inc

* ELECTRODE
Rs elec randles 5k
Rct randles bath 10meg
Cdl randles bath 1n

* INPUT
* +40 uA at 5 us, reversed at 25 us, off at 45 us, 100 ns edges, then 55 us to recover.
Iin bath elec pwl(0 0 5u 0 5.1u 40u 25u 40u 25.1u -40u 45u -40u 45.1u 0)

.control
save v(out) v(elec) v(vcm) @Iin[current]
tran 10n 100u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata overrange_wave.txt v(out) v(elec) v(vcm) @Iin[current]
.endc
.end
