# badc_cyclic10

badc_cyclic10 is a 10-bit, 100 kS/s cyclic (algorithmic) ADC hard block in SKY130 at 1.8 V, the housekeeping converter of a low-energy radio SoC. One fully differential 1.5-bit stage is recycled: a flip-around SHA holds the input or a residue, the MDAC doubles it and subtracts D x VREF, and two StrongARM comparators give D in {-1, 0, +1} on every pass. Logic in SystemVerilog sequences the 11 cycles of a conversion and adds the decisions into the output code.

```
VINP/VINN --rs_in--> [sha_sc + ota_fc] --x--+--> [mdac_core: Cs=Cf=2x250 fF, ota_fc, switches] --res--+
                          ^  samp           |                                                         |
                          |                 +--> [comparator hi] [comparator lo] <-- refladder        |
                          +---------------------- residue <------------------------------------------+
CLK --> [clkgen] --> p1 p1e p2 p2e pc          [bias_beta] --> ibias to both OTAs
comparator latches --> [refsel]  --> d_cosim [badc_logic.sv] --> DOUT[9:0], VALID
```

## State of the design

The transistor circuit, the behavioural model and the layout are not built yet. What exists is the sign-off configuration with the specification's locked rows, a first cut of the logic (rtl/badc_seq.sv, rtl/badc_correct.sv and rtl/badc_logic.sv, run in Icarus against the shift-add formula by tests/test_logic.py), the ideal transfer and redundancy correction that the converter run will compare against (model/ideal.py, with its tests), and the list of open items. No row of the specification is met yet, so the table of results holds no figures.

| Figure | Limit | Typical | Worst corner | Source | Run |
|---|---|---|---|---|---|
| every row of signoff/badc_cyclic10.limits.toml | as locked | not built | not built | none | none |

signoff/pending names every row, cell, bench and fault still open, with its reason. CI prints it.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. It runs the benches at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make test` | the pytest tests, `signoff run` on every configuration in signoff/, and the pending list (this is what .ci/run calls) |
| `make demo` | will convert the ten DC inputs at typical once the converter is built; it fails until then |

.ci/run installs pytest from PyPI, and make and Icarus Verilog from Debian where they are missing.
