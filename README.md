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
tie has put it there. S5 has a static driver between VIN and VNDD, S7 is
kicked from its own well by a VBST driver, and S8 is an nmos driven from
VBST. Every auxiliary rail runs from the clock before EN, and none draws
from VGH or VGL.

## Results

RESULTS_TABLE

## Commands

Run the tests (pytest, then the sequencer benches in Icarus on the RTL and
the gate netlist):

    make test

The project needs the `signoff` command on the PATH. It is the project's
sign-off: `make signoff` runs `signoff run signoff/hamcap.toml`, and only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list `signoff/pending`, which CI
prints. signoff/core.toml signs off the drawn core trial (DRC, LVS,
extraction and its on-resistance rows). Besides `signoff`, the tools are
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
    make layout layout-plot                      # the drawn trial and doc/core_trial.png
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
