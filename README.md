# Hamcap

Hamcap is a dual-output charge-pump hard macro for the display-bias section
of a power-management chip, in IHP SG13G2. From one input VIN of 0.95 to
1.05 V it makes VGH near three times VIN at 200 uA and VGL near minus two
times VIN at 100 uA, from one shared pair of 200 pF flying capacitors. The
switch array, its drivers and rails are transistor-level SPICE, the phase
sequencer is SystemVerilog synthesised to the kit's standard cells, and the
whole circuit is simulated in ngspice with the kit's models.

```
 CLK --> phase_gen --PC/PCL/PT--> phase_sequencer --chg/late/up/inv--> core
                                        ^  EN, TEST                      |
                                                                          |
  core: VBST rail (VIN + VDD), VNEG rail (about -VBST),                   |
        level shifters into VBST, VGH and VNEG,                           |
        nine sg13_hv switches S1..S9 with kicked gates and well selectors |
                                                                          v
   VIN --S1/S2-- a1,a2 ==C1,C2 (200 pF)== b1,b2 --S3/S4/S5-- ...  --S7--> VGH (200 pF)
                                                                --S9--> VGL (200 pF)
```

Each 100 ns clock period has a charge phase, with both capacitors across
VIN, and a transfer phase that alternates between step-up (capacitors
stacked on VIN into VGH) and inverse (stacked below ground into VGL), so
each rail is refreshed every 200 ns.

## Results

First cut. Every figure below is from the schematic with estimated wire
loads, simulated whole from zero for 4 us by benches/pump.sp and measured by
`hamcap/measure.py`, in one `signoff run signoff/hamcap.toml` at tt (27 C,
VDD 1.2 V). The run is named with each figure: *tt* is VIN 1.0 V at full
load (the same run as `make pump`), *tt, 0.95* is VIN 0.95 V at full load
and *tt, 1.05, no load* is the stress run. The other corners and the open
items are in `signoff/pending`, and the design notes keep the history.

| Figure | Run | Result | Limit | Row |
|---|---|---|---|---|
| VGH, 200 uA | tt | 2.266 V | at least 2.25 V | function_typical, met |
| VGH, 200 uA | tt, 0.95 | 2.112 V | at least 2.25 V | vgh_min, pending |
| VGL, 100 uA | tt, 0.95 | -1.117 V | at most -1.5 V | vgl_max, pending |
| VGL, 100 uA | tt | -1.222 V | | |
| Rise of VGH / VGL to 10 % | tt | 2.18 / 2.48 us | at most 4 us | rise_gh, rise_gl, met |
| Ripple VGH / VGL | tt | 244 / 140 mV | at most 250 / 150 mV | ripple_gh, ripple_gl, met at tt |
| Stress | tt, 1.05, no load | 3.20 V | at most 3.3 V | stress, met |
| Efficiency, both supplies | tt | 31.1 % | at least 40 % | efficiency, pending |
| Input power, both supplies | tt | 1.85 mW | at most 2.2 mW | input_power, met |
| Current drawn from VGH / VGL by the core | tt | 33 / 12 uA | | |

At ss_cold and ss_hot the pump does not reach its rails yet (VGH 0.27 V and
1.47 V at full load), so the rise rows there are met only against those low
settled values; see `signoff/pending`.

## Commands

Run the whole pump at the typical corner (nominal supplies, with the no-load
stress run beside it); it prints each row as met or missed and exits
non-zero while one is missed:

    make pump

Run the tests (pytest, then the sequencer benches in Icarus on the RTL and
the gate netlist):

    make test

The project needs the `signoff` command on the PATH. It is the project's
sign-off: `make signoff` runs `signoff run signoff/hamcap.toml`, and only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list `signoff/pending`, which CI
prints. Besides `signoff`, the tools are ngspice 45, Yosys, Icarus Verilog
and the IHP SG13G2 kit under `$PDK_ROOT`; `.ci/run` installs the Python
packages of `requirements.txt`.

Longer runs stay outside CI and are recorded in the design notes:

    make block-s9_gate CORNER=ss_cold VDD=1.05   # one block bench at one corner
    make run-restart CORNER=ss_cold              # EN low for 3 us, then high
    make run-all_off CORNER=tt                   # TEST from power-up and from a running pump
    make sizing                                  # gm/ID and Ron tables

## Layout of the project

| Folder | Contents |
|---|---|
| cells | SPICE subcircuits, one block a file |
| rtl | the phase sequencer |
| benches | the pump deck, the restart and all-off decks, block benches, logic benches |
| hamcap | Python: measurements, sizing tables, the netlist writer |
| flow | synthesis script |
| signoff | sign-off configuration, the copied limits and the pending list |
| tests | pytest, tests/cases |
| doc | design review, design notes, sizing tables |
