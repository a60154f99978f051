# todzero

todzero is a ratiometric piezoresistive pressure channel for a tyre-pressure sensor chip on IHP SG13G2. It turns a bridge into a calibrated 12-bit code in one 6.4 ms conversion and draws at most 60 uA. The analog circuit runs on sg13_hv devices from a 2.1 to 3.6 V battery, and the logic on sg13g2_stdcell at 1.2 V, from -40 to 125 C. A correlated-double-sampling switched-capacitor amplifier feeds a cascade of two first-order incremental delta-sigma stages, whose offsets cancel through a polarity reversal halfway through each conversion. A shorted-input conversion at every wake-up measures what is left.

```
 bridge ─┬─ INP/INN ─► input mux ─► SC amplifier (CDS, G = 16/20/24) ─► out swap ─┐
         └─ REFP/REFN (excitation sense) ──────────────┐                          │
                                                      ▼                          ▼
          comparator 2 ◄─ integrator 2 ◄── V1 ── integrator 1 ◄── Cs1, Cref1 (REFP/REFN)
              └─ D2                                 comparator 1 ─ D1
 D1, D2 ─► down shifters ─► sequencer (VDDL) ─► level shifters ─► clock generator ─► phases
 bias generator (constant gm on rppd, start-up, PD) and VCM divider feed every OTA
```

## Results

The channel is not complete yet. Only these leaf cells exist: `bias_gen`, `int_ota` and `amp_ota`. Each figure below is from `signoff run signoff/todzero.toml` on the schematic (xschem netlist with estimated wire loads). Every other row of the specification is open and listed in `signoff/pending`.

| row | limit | figure | corner | bench |
|---|---|---|---|---|
| int_ota_gain | at least 66 dB | 84.0 dB | ss_cold | int_ota_ac |
| int_ota_pm | at least 55 deg | 89.96 deg | tt | int_ota_ac |
| amp_ota_pm | at least 55 deg | 80.3 deg, worse of the two phase configurations | ss_cold | amp_ota_ac |
| bias_startup | at most 100 us | 1.68 us | ss_cold | bias_start |
| powerdown_current (stretch) | at most 50 nA | 2.0 nA, bias_gen alone | ff_hot | powerdown |

The int_ota_ac phase margin of 90 deg is taken with no layout parasitics beyond a few fF of estimated wire load, so it is expected to fall after extraction.

## Set-up

You need the IHP SG13G2 kit in `$PDK_ROOT`, xschem, ngspice 45, Tcl and the sign-off command `signoff`, which is installed on the design machines. Only a `SIGNOFF PASS` as the last line of `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

    make channel    # converts the bench bridge at typical (fails: the channel is not built yet)
    make test       # runs the script tests, then signoff run signoff/todzero.toml

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cell schematics and symbols |
| benches/ | ngspice testbenches, one for each row |
| scripts/ | `ideal_code.tcl` (ideal conversion of the same sequence) and `offset_figure.tcl` |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | tests of the measurement scripts |

## Bench CPU time

Measured at tt in single runs: bias_start 6.5 s, powerdown 1.8 s, int_ota_ac 0.5 s, amp_ota_ac 2 s.
