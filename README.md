# Hamcap

Hamcap is a dual-output charge-pump hard macro for the display-bias section
of a power-management chip, in IHP SG13G2. From one input VIN of 0.95 to
1.05 V it makes VGH near three times VIN at 200 uA and VGL near minus two
times VIN at 100 uA, from one shared pair of 200 pF flying capacitors. The
switch array, its drivers and rails are transistor-level SPICE, the phase
sequencer is SystemVerilog synthesised to the kit's standard cells, and the
whole circuit is simulated in ngspice with the kit's models.

```
 CLK --> phase_gen --PC/PCL/PT/PTL--> phase_sequencer --chg/late/up/inv/invl/tie6--> core
                |                          ^  EN, TEST                                  |
                +--> rails: VBST (VIN + VDD), VNDD (-VDD), VNEG (-VBST),                |
                            VREF (bandgap), VG9 (-3.2 V, regulated)  -------------------+
                                                                                         v
   VIN --S1/S2-- a1,a2 ==C1,C2 (200 pF)== b1,b2 --S3/S4/S5-- ...  --S7--> VGH (200 pF)
                                                                --S9--> VGL (200 pF)
```

Each 100 ns clock period has a charge phase, with both capacitors across
VIN, and a transfer phase that alternates between step-up (capacitors
stacked on VIN into VGH) and inverse (stacked below ground into VGL), so
each rail is refreshed every 200 ns.

The pmos switches whose wells move (S1 to S4, S6 and S9) are driven by an
inverter between the switch's own well and a bootstrap node below it, fed
by a latch on the same floating supply that is flipped through small
coupling capacitors. The bootstrap node is refreshed from a static rail
(VNDD, VNEG or VG9) only while the well sits at its low level, after a well
tie has put it there. Outside those ties the wells of S3, S4 and S6 are
held above ground by an nmos follower from VIN with its gate at VDD, so the
charge that an opening gate or a falling drain takes from the well comes
from VIN and not through a tie to ground. S5 has a static driver between
VIN and VNDD, S7 is kicked from its own well by a VBST driver, and S8 is an
nmos driven from VBST. Every auxiliary rail runs from the clock before EN, and none draws
from VGH or VGL.

## Results

The revised gate drive is built and each block works on its own bench.
The pump deck now starts from an operating point in which the outputs,
flying capacitors, rails, floating supplies and wells are held at the
levels of a charge phase, so every latch starts consistent and the pump
runs cleanly. In CI's sign-off run of commit 1d3fe5c the schematic at
ff_hot, VIN 0.95 V, settled at VGH 2.335 V and VGL -1.583 V. Run by hand at
tt with VIN 0.95 V and the bandgap replaced by a source (design notes,
"Wells below ground"), it reached VGH 2.294 V and VGL -1.556 V after 2 us,
still moving, at about 28 % efficiency against the 40 % required. Most other runs stop on the bandgap's npn, at a
time that moves with every solver setting (design notes, "The bandgap's npn
and the solver"). VG9 on its new VDD doubler
holds -3.177 V at tt and -3.212 V at ss_cold on its bench, with too much
ripple. Every pump and rise row is therefore open in `signoff/pending`, and
the design notes keep each run and attempt. The figures below name their run and whether they come from the
schematic or from the extracted layout.

| Figure | Run | View | Result | Limit or target | Row |
|---|---|---|---|---|---|
| VGH, VGL over the last two 0.4 us windows, VIN 0.95 V, 200 / 100 uA | CI's `signoff run signoff/hamcap.toml` of commit 1d3fe5c, pump at ff_hot (tt, ss_hot and ss_cold stop) | schematic | 2.334, 2.335 V and -1.584, -1.583 V, settled | at least 2.25 V, at most -1.5 V | vgh_min, vgl_max, pending |
| VGH, VGL over the last two 0.4 us windows, 200 / 100 uA | `make run-pump CORNER=ss_cold`, 3.2 us, VG9 rail before its doubler | schematic | 2.171, 2.162 V and -1.007, -0.988 V, not settled | at least 2.25 V, at most -1.5 V | vgh_min, vgl_max, pending |
| VGH, VGL over 200 ns windows from 1.2 to 2 us, VIN 0.95 V | tt, scratch run with the npn order and gmin changed (design notes) | schematic | 2.254 to 2.260 V and -1.305 to -1.279 V, not settled | at least 2.25 V, at most -1.5 V | vgh_min, vgl_max, pending |
| VG9 at the switches' 61 uA, VREF from a source | `signoff sim signoff/hamcap.toml gate_rail`, tt / ss_cold (ss_hot, ff_hot stop) | schematic | -3.177 / -3.212 V, ripple 312 / 129 mV, not settled | -3.20 V within 50 mV | vg9_error, pending |
| VREF | `make block-bandgap`, tt / ss_cold / ss_hot / ff_hot | schematic | 1.0394 / 1.0435 / 1.0444 / 1.0338 V | settled | |
| S3 closed Vgs short of VB after step-up | `make block-float_s3`, tt / ss_cold / ss_hot / ff_hot | schematic | 11.7 / 5.3 / 31.8 / 19.0 mV | -50 to 100 mV | s3_vgs_short, met |
| S3 well against VSS after the late tie | same | schematic | -1.0 / -0.5 / -2.7 / -1.6 mV | within 50 mV | s3_well_tie, met |
| Lowest well level of S3 (and S4), S6, S9 over a settled pattern | `make block-float_s3`, `block-float_s6`, `block-float_s9`, tt / ss_cold / ss_hot / ff_hot | schematic | S3 -15.3 / -13.5 / -15.4 / -16.7 mV, S6 +4.6 / -20.8 / +19.9 / +37.5 mV, S9 -65.7 / -54.8 / -51.6 / -74.1 mV | at least 0 V, 1 mV allowed | s3_well_floor, s6_well_floor, s9_well_floor, pending |
| Lowest well level of S3, S4, S6, S9 in the pump, 1.2 to 2 us, VIN 0.95 V, full load | tt, scratch run with the bandgap replaced by a 1.040 V source (design notes) | schematic | -16.8, -16.5, -12.6, -54.3 mV | at least 0 V, 1 mV allowed | pump_s3_well_floor to pump_s9_well_floor, pending |
| S1 closed Vgs after step-up | `make block-float_s1`, tt / ss_cold / ss_hot / ff_hot | schematic | -2.189 / -2.006 / -1.979 / -2.361 V | VIN + VDD | |
| S9 gate at the end of the inverse | `make block-float_s9`, every corner | schematic | -3.181 to -3.196 V | -3.10 to -3.30 V | s9_gate_inverse, met |
| S6 closed Vgs in step-up | `make block-float_s6`, tt / ss_cold / ss_hot / ff_hot | schematic | -2.958 / -2.969 / -2.873 / -2.953 V | -3.1 V aimed at | pending s6_step_up_drive |
| S6, S9 closing delay | `make block-float_s6`, `block-float_s9`, every corner | schematic | 1.22 to 1.84 ns, 1.12 to 1.49 ns | | |
| Largest voltage between two terminals of S6, well included, VG9 source at -3.20 and -3.25 V | `signoff sim signoff/hamcap.toml float_s6`, every corner, and tt and ff_hot at -40 C | schematic | 3.048 to 3.231 V; 3.198 to 3.278 V at -40 C | at most 3.3 V | s6_terminal_stress, s6_terminal_stress_cold, met |
| Largest terminal pair, S6 and S9 drivers and their VG9 shifters | same | schematic | 3.291 V (S9, tt) | at most 3.3 V | |
| S1 on-resistance through the whole drawn core, tt / ss_cold / ss_hot / ff_hot | `signoff run signoff/core.toml` | extracted | 22.5 / 25.1 / 32.5 / 20.4 ohm | at most 50 ohm | s1_ron, met |
| S8 / S7 / S5 / S2 / S3 on-resistance through the drawn trial, worst corner | `signoff run signoff/core.toml` | extracted | 37.3 / 31.1 / 32.4 / 26.9 / 28.9 ohm (ss_hot) | at most 50 ohm | s8_ron, s7_ron, s5_ron, s2_ron, s3_ron, met |
| Non-overlap gap at the phase generator | `make block-phase_gen`, corners and crossings | schematic | 2.90 to 5.37 ns | 2 to 6 ns | |
| Sequencer | `make test` (Icarus, RTL and gates) | logic | 0 failures | 0 | sequencer_bench, sequencer_reset, met |

The whole core of cells/core.sp is drawn (doc/core.png), 1105 by 405 um
(446912 um2), DRC clean and matched in LVS. That is between five and six times the
plan's 0.08 mm2, because its capacitor rows are two-thirds empty and every
band has its own wiring channel (pending core_area). The pump and rise rows
still run on the schematic. With the extracted core in its place the pump
does not run at any corner, because the coupling capacitance of the drawn
wiring delays the refresh commands into VNDD, VNEG and VG9 past the late
phase. The drawn trial (doc/core_trial.png, 34642 um2)
keeps one of each structure with its own rows and the planted layout fault.

## Commands

Run the tests (pytest, then the sequencer benches in Icarus on the RTL and
the gate netlist):

    make test

The project needs the `signoff` command on the PATH. It is the project's
sign-off: `make signoff` runs `signoff run signoff/hamcap.toml`, and only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list `signoff/pending`, which CI
prints. signoff/core.toml signs off the drawn core and the trial (DRC, LVS,
extraction and their on-resistance rows). Besides `signoff`, the tools are
ngspice 45, Yosys, Icarus Verilog, KLayout's Python with the kit's PCells
(`$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`; `.ci/run` installs
the Python packages of `requirements.txt` (gdstk for the layout script).

Longer runs stay outside CI and are recorded in the design notes:

    make run-pump CORNER=tt                      # whole pump near its settled state
    make run-pump CORNER=tt PARAMS="tmax=0.5n" TAG=half_step
    make run-rise CORNER=ss_cold                 # whole pump from zero
    make run-restart CORNER=ss_cold              # EN low for 3 us, then high
    make run-all_off CORNER=tt                   # TEST from power-up and from a running pump
    make block-float_s3 CORNER=ss_cold           # one block bench at one corner
    make block-gate_rail CORNER=ff_hot VDD=0.95 VDD_LOGIC=1.08
    make layout layout-plot                      # the drawn core and trial, doc/core.png
    make core-extracted                          # build/extracted/core.spice, same ports as cells/core.sp
    make sizing                                  # gm/ID and Ron tables

Corners for block runs are tt, ss_cold, ss_hot, ff_hot and the passive
crossings ss_cold_passive and ff_hot_passive.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | SPICE subcircuits, one block a file |
| rtl | the phase sequencer |
| benches | the pump, rise, restart and all-off decks, block benches, logic benches |
| hamcap | Python: measurements, sizing tables, the netlist writer, the layout script |
| flow | synthesis script |
| signoff | sign-off configurations, the copied limits and the pending list |
| tests | pytest, tests/cases, tests/faults |
| doc | design review, design notes, sizing tables, layout plot |
