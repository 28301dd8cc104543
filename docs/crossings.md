# ADAMOD at the crossings

`make crossings` (crossings/run.py, configuration crossings/crossings.toml) runs the whole
loop (benches/loop.sp, +0.4 FS DC, 200 cycles) at the twelve combinations of process, supply
(1.71, 1.89 V) and temperature (0, 70 C) that the sign-off's three corners leave out, each
process with its resistor and capacitor corner (ss high, ff low, tt typical), plus the two
crossings of passives against transistors (ss with res and cap low, ff with them high), and an
overload run at tt (1.2 FS for 40 cycles, then 0.3 FS, judged on cycles 101-200 against
loop_dc's 0.5 % FS).  It writes this page from the runs, failures too; until a complete run
has written it, this page says what was and was not run.

## State on 2026-12-23: not run to the end

No crossing has a figure yet.  On 2026-12-23 three of the loop crossings (ff_1v71_70c,
ss_1v71_0c_rclow, ff_1v89_70c_rchigh, `python3 crossings/run.py -j 4 --corners ...`) and the
overload run (`signoff sim crossings/crossings.toml loop --corner tt --samples 0 -j 1 --out
build/crossings/overload --at vin=0.3 --at vover=1.2 --at nover=40 --at nfirst=101`) were
started beside the sign-off run of `bash .ci/run` and stopped after about 18 core-minutes
each, before any had finished, to give that run the machine's cores: a loop run now takes
about an hour of one core (the comparators' time points, docs/failures.md), so the twelve
crossings and the overload run need some 13 core-hours, about two hours of wall time on
8 cores.  The first overload attempt had stopped at once with "SIGNOFF ERROR: the deck of
bench loop never uses {vover}": the deck then passed vover through a second .param, which
signoff does not follow; the input sources now use it directly.

| corner | loop.err_pct (limit 0.5 %FS) | loop.wrong_side_mv (limit 5 mV) | loop.power_uw (limit 450 uW) | stands |
|---|---|---|---|---|
| tt_1v71_0c | not run | not run | not run | not run |
| tt_1v71_70c | not run | not run | not run | not run |
| tt_1v89_0c | not run | not run | not run | not run |
| tt_1v89_70c | not run | not run | not run | not run |
| ss_1v71_70c | not run | not run | not run | not run |
| ss_1v89_0c | not run | not run | not run | not run |
| ss_1v89_70c | not run | not run | not run | not run |
| ff_1v71_0c | not run | not run | not run | not run |
| ff_1v71_70c | stopped | stopped | stopped | not run |
| ff_1v89_0c | not run | not run | not run | not run |
| ss_1v71_0c_rclow | stopped | stopped | stopped | not run |
| ff_1v89_70c_rchigh | stopped | stopped | stopped | not run |
| overload at tt | stopped | stopped | - | not run |
