# Renflux

Renflux is a self-powered active full-wave rectifier IP on SKY130 for the
power-management chip of a vibration-powered sensor node. It is a port of the
published active NMOS dual-output cross-coupled rectifier with its DC-DC
combiner (P. W. Yuen, G. Chong and H. Ramiah, "A high efficient dual-output
rectifier for piezoelectric energy harvesting", Int. J. Electron. Commun.
(AEU) 111 (2019), section 2.5). Its main figure is the power conversion
efficiency (PCE) into 12 kOhm. Each active switch is driven by a common-gate
comparator with a production offset trim, because switch timing sets both the
reflux and the conduction loss.

## Block diagram

```
                  power_pmos                    combiner
 VIP o---+------ MP1 (gate VIN) --- VDC1 --- MP11, MP13 on P1B ---+
         |                                                         +--- VREC o--- Crec, Rrec (off chip)
 VIN o---|---+-- MP2 (gate VIP) --- VDC2 --- MP12, MP14 on P2B ---+
         |   |
         |   +-- active_switch 1: MN1, comparator, trim DAC --- VSS    TRIM1[3:0] in, GATE1 out
         +------ active_switch 2: MN2, comparator, trim DAC --- VSS    TRIM2[3:0] in, GATE2 out

 phase_gen senses VIP and VIN and drives P1B and P2B. Every control block is supplied from VREC.
```

In the positive half cycle the transducer current leaves VIP through MP1 into
VDC1, passes the combiner into VREC and the load, and returns through MN1 into
VIN. The negative half cycle uses MP2, VDC2 and MN2. A comparator closes its
switch while the drain is below its trip point and opens it when the drain
rises through it. A re-arm latch lets each switch close once per half cycle,
and it ignores a falling gate edge in the first 100 us after turn-on so that a
dropout at turn-on can close the switch again. The phase generator turns on
phase 1 while VIN is low and phase 2 while VIP is low, with about 1 us of
non-overlap. Before the control wakes, Crec charges through the pfets and the
nfet body diodes.

| pin | direction | function |
|---|---|---|
| VIP, VIN | analog in | transducer terminals |
| VREC | output and supply | rectified output into Crec and Rrec, and the supply of every control block |
| VSS | ground | switch sources, substrate |
| TRIM1[3:0], TRIM2[3:0] | digital in, VREC levels | trim codes of the comparators on VIN and VIP, static, mid code 1000 |
| GATE1, GATE2 | digital out, test | switch gates, read by the trim procedure |

## Results

RESULTS_TABLE

## Running it

Renflux needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem,
Python 3 with the packages in requirements.txt, and `signoff`, the project's
sign-off tool. The last line of a `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending.

On a fresh machine, this runs the whole rectifier at typical into 12 kOhm and
prints PCE and VCE (about 30 s):

```
make typical
```

This runs the tests and the whole sign-off (the command that CI runs):

```
make test
```

`make unit` runs only the measurement and trim unit tests. `make records`
repeats the runs that stay outside CI (see doc/design_review.rst).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (power_pmos, combiner, active_switch with comparator and trim_dac, phase_gen) |
| spice/ | the SPICE top level with estimated wire loads |
| benches/ | whole-circuit testbenches, and block testbenches in benches/blocks/ |
| renflux/ | waveform measurements and the trim routine |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review and design notes |
