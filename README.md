# Kokum-Shunt

Kokum-Shunt is a high-side current-sense amplifier for load-current telemetry on IHP SG13G2,
built from sg13_hv devices. It takes 0 to 100 mV across an external shunt on a 3.0 to 3.6 V
rail and drives 0 to 2 V (gain 20) into the chip's ADC. It is powered from the rail it measures,
powers down from a 3.3 V enable and wakes up within 10 us.

An error amplifier holds the shunt voltage across one rppd unit R1, and a PMOS loop device
passes the current Vsense/R1 into twenty matched units R2 to ground, so the gain is a ratio of
units and tracks process and temperature. The error amplifier is an NMOS pair with a PMOS
mirror and a cascoded tail, followed by a Miller-compensated PMOS common-source stage.

```
  rail ──┬──────── shunt ─────────┬── load
         │                        │
       VRAIL      RSP            RSN
         │         │              │
         │         R1             │
         │         │ SUM          │
         │   ┌─────┴──────────────┴─────┐
         │   │ ks_erramp                │
         │   │  M1/M2 pair, M4/M5 mirror│
         │   │  M6 gain stage, Cc + Rz  │
         │   └────────────┬─────────────┘
         │                │ AMP = GATE
         │              MP_L (loop device, source at SUM)
         │                │
         │                ├──────── VOUT ──> ADC (2 pF)
         │                R2 (20 units)
         │                │
  EN ──> ks_bias ──> VBN, VBC, PD, PDB      VSS
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VRAIL | supply | 3.0 to 3.6 V | supply, tied to the rail side of the shunt |
| RSP | input | VRAIL | Kelvin sense of the rail side, carries the signal current (0 to 20 uA) |
| RSN | input | VRAIL - 0 to 100 mV | Kelvin sense of the load side, a gate only |
| VOUT | output | 0 to 2 V | output into the ADC, source resistance R2 |
| EN | input | 0 or 3.3 V | enable, active high |
| VSS | ground | 0 V | ground and substrate |

## Cells

| Cell | File | Contents |
|---|---|---|
| ks_bias | circuit/ks_bias.spice | beta multiplier with start-up, EN Schmitt input, power-down |
| ks_erramp | circuit/ks_erramp.spice | input stage, gain stage, Miller compensation, AMP pull-up |
| ks_rnet | circuit/ks_rnet.spice | R1 and twenty R2 units in one row |
| ks_core | circuit/ks_core.spice | ks_erramp, ks_rnet and the loop device MP_L |
| ks_channel | circuit/ks_channel.spice | ks_bias and ks_core |

## Results

The table is spec/table.md of the CI run of commit dc81ae6 on a clean clone (`make test`,
which ends in `signoff run signoff/kokum_shunt.toml`). Every figure comes from the schematic
with estimated wire loads, as nothing is drawn or extracted yet. The first row is the typical
corner alone (tt, 3.3 V, 27 C). The other rows give the worst of tt, ss_cold (3.0 V, -40 C) and
ff_hot (3.6 V, 125 C), except that offset and gain over mismatch are 30 mismatch samples at tt,
the active current is at tt and the powered-down current at ff_hot. The run ended in
SIGNOFF OPEN, because the row of the model is not measured until the model is built, and
that row is on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channel output error at 10, 50, 90 mV, typical | at most 1 | 0.0033464 | %FS | tt | 0.0033464 | 0.0033464 | met on the schematic |
| channel output error at 10, 50, 90 mV, every corner | at most 1 | 0.01201 | %FS | ff_hot | 0.00086303 | 0.01201 | met on the schematic |
| gain, slope from 10 to 90 mV, at both ends of the rail | at least 19.8, at most 20.2 | 19.997 | V/V | ss_cold vdd=3.6 | 19.997 | 20 | met on the schematic |
| nonlinearity from 1 to 100 mV, no mismatch | at most 0.1 | 0.0050041 | %FS | ff_hot | 0.00049831 | 0.0050041 | met on the schematic |
| untrimmed input offset, mean and 3 sigma | at least -2, at most 2 | 1.2154 | mV | tt, 3sigma of 30 samples | -0.89675 | 1.2154 | met on the schematic |
| DC rejection of the rail, 3.0 to 3.6 V, at 50 mV | at least 70 | 127.72 | dB | ss_cold | 127.72 | 131.49 | met on the schematic |
| -3 dB bandwidth at 50 mV into 2 pF | at least 300 | 614.34 | kHz | ss_cold | 614.34 | 779.15 | met on the schematic |
| wake-up from EN to 0.5% of final at 50 mV | at most 10 | 1.7481 | us | ss_cold | 1.4804 | 1.7481 | met on the schematic |
| rail current at 100 mV, signal current included | at most 80 | 42.501 | uA | tt | 42.501 | 42.501 | met on the schematic |
| rail current powered down, fast corner at 125 C | at most 200 | 1.3232 | nA | ff_hot | 1.3232 | 1.3232 | met on the schematic |
| loop phase margin, worst of 1, 50 and 100 mV | at least 45 | 59.537 | deg | ff_hot | 59.537 | 66.427 | met on the schematic |
| bias start-up from EN and from a rail ramp | at most 5 | 0.61552 | us | ff_hot | 0.57578 | 0.61552 | met on the schematic |
| model against transistors at 50 mV | at most 0.2 |  | %FS |  |  |  | not measured |
| input noise, 10 Hz to 100 kHz, from .noise | at most 30 | 8.6424 | uVrms | ff_hot | 7.3694 | 8.6424 | met on the schematic (stretch) |
| rail rejection at 100 kHz, at 50 mV | at least 40 | 51.892 | dB | ss_cold | 51.892 | 53.547 | met on the schematic (stretch) |
| gain, slope from 10 to 90 mV, mean and 3 sigma over mismatch | at least 19.8, at most 20.2 | 20.093 | V/V | tt, 3sigma of 30 samples | 19.918 | 20.093 | met on the schematic |

## Use

Two commands do all the set-up and work:

- `make` runs every bench of the channel at the typical corner on the schematic and prints each
  row with its verdict.
- `make test` builds the gm/ID tables, runs the project's own tests and then `signoff run` on
  every configuration in signoff/. This is the command that CI runs (.ci/run).

Other targets are `make gmid` (sizing tables under build/gmid), `make op CORNER=ss_cold`
(VDS - VDSsat of the gain devices and A0 at one corner) and `make bench-gain CORNER=ff_hot`
(one bench at one corner).

## Required tools

- `signoff`, the sign-off command of this machine. It runs the benches of
  signoff/kokum_shunt.toml at every corner and compares each figure with the locked limits.
  Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  every row that is not met is on the pending list, signoff/pending.
- ngspice with the IHP SG13G2 PDK under $PDK_ROOT.
- Python 3 with the packages in requirements.txt.

The parts that are not built yet (the Python model, the drawn ks_core, the datasheet and the
crossing runs) are listed in signoff/pending. The design notes (doc/design_notes.rst) and the
design review (doc/design_review.rst) hold the operating point, the failures met on the way
and the cases that each test covers.
