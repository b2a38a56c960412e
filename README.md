# Devsyn

Devsyn is an integer-N charge-pump frequency synthesizer IP for the local oscillator of a low-power radio on SKY130. It multiplies a 32 MHz reference by 54, 56 or 58 to give the channels 1.728, 1.792 and 1.856 GHz, and its VCO covers 1.70 to 1.90 GHz in eight capacitor bands. It runs from 1.62 to 1.98 V over -40 to 85 °C.

Its main figure is the static phase offset after an on-chip calibration of the pump's up/down mismatch. During calibration both PFD inputs take the reference and the PFD reset pulse is widened from about 0.2 ns to about 4 ns, so the mismatch current integrates on a 1.5 pF sense capacitor while the loop filter holds. A StrongARM comparator reads the sign of that charge and a successive-approximation search sets a 5-bit trim of the down current in 15 reference cycles. In normal operation the reset pulse is short and the loop keeps its bandwidth.

```
 ref -> refbuf -> pfd -up/dn-> cp + trim_dac -> sense -> lpf -vctrl-> vco -> vco_buf -> lo_p, lo_n
                   ^             | dummy <- rrbuf <- vctrl   | vsense, vref           |
                   |             +--------> comparator <-----+                        |
                   +---- fb <- refbuf <- counter (27..29) <- div2 <- rst_retime ------+
 cal_ctrl (SystemVerilog): ref, rst_n, cal_req, comparator -> cal, pump_en, sense_rst,
                           pfd_clr, comp_clk, div_rst, trim[4:0], trim_half, cal_done
```

## Results

The figures below come from `.ci/run` in a clean clone with an empty HOME, of commit c38ab2d. `signoff run signoff/devsyn.toml` ended SIGNOFF OPEN, `signoff run signoff/drawn.toml` ended SIGNOFF PASS, and the configurations of the drawn blocks ended SIGNOFF PASS (cp, trim_dac) and SIGNOFF OPEN (pfd). The whole CI took 23.8 minutes on 8 cores and 139.1 CPU-minutes (GNU time, user and system). The machine of the earlier runs was slower, and there the CI of commits before `signoff/drawn.toml` took 33 to 39 minutes and 165 to 183 CPU-minutes, so CPU times from different machines do not compare. In `signoff/devsyn.toml` the trim DAC runs from its extracted layout and every other block from its schematic, with estimated loads on the wires between blocks. `signoff/drawn.toml` runs the calibration path with the PFD, the pump and the trim DAC extracted. The Python model is not built. Rows that are not met are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Static phase offset after calibration, 10 samples | at most 10 ps | 0.05 to 7.90 ps | 0.23 to 8.92 ps | 0.14 to 5.47 ps | transistors (extracted PFD, pump and DAC; `signoff/drawn.toml`) |
| Static phase offset after calibration, 10 samples | at most 10 ps | 0.47 to 6.76 ps | 0.12 to 6.73 ps | 0.12 to 7.46 ps | transistors (schematic, extracted DAC) |
| Pump mismatch after calibration, 0.5 to 1.1 V, 10 samples | at most 3% | 0.45 to 1.18% | 0.10 to 0.82% | 0.64 to 1.80% | transistors (schematic, extracted DAC) |
| Pump mismatch before calibration, 10 samples | at most 12% | 0.55 to 4.87% | 0.66 to 5.34% | 0.20 to 5.03% | transistors (schematic, extracted DAC) |
| Calibration length | at most 15 cycles | 15 | 15 | 15 | transistors (schematic, extracted DAC) |
| Lock within 50 ps after calibration | at most 1000 ns | 608.1 ns | 482.5 ns | 702.0 ns | transistors (schematic, extracted DAC) |
| VCO offset when the loop closes | at least 0.1% | 0.1174% | 0.1092% | 0.1225% | transistors (schematic, extracted DAC) |
| Supply current while locked | at most 8 mA | 5.53 mA | | | transistors (schematic, extracted DAC) |
| Pump bias start-up, 5 samples | at most 100 ns | 57.6 to 59.8 ns | 62.4 to 64.0 ns | 52.9 to 54.6 ns | schematic, extracted DAC |
| VCO lowest frequency | at most 1700 MHz | 1663.9 | 1631.9 | 1659.9 | schematic |
| VCO highest frequency | at least 1900 MHz | 2009.6 | 2038.7 | 1929.7 | schematic |
| Adjacent band overlap | at least 20% | 37.9 | 28.0 | 44.5 | schematic |
| VCO start-up from seeded noise | at most 200 ns | 44.0 | 86.8 | 39.4 | schematic |
| Buffer phase margin, 0.5 to 1.1 V | at least 60 deg | 83.9 to 85.7 | 88.3 to 92.0 | 80.2 to 82.8 | schematic |
| Regulator phase margin | at least 60 deg | 67.0 | 70.6 | 65.4 | schematic |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |
| Routed logic: violations, setup and hold slack at slow and fast Liberty | 0, at least 0 | 0; 6.37, 0.73, 8.36, 0.10 ns | | | OpenROAD flow |
| Phase margin, reference spur, model agreement | 50 deg, -55 dBc, 3 ps | not built | | | model |

The calibration-path bench finds the offset as the zero of the net charge per reference cycle into the held control node, between the two fb steps that bracket it. The steps are 4 ps apart across the 10 ps limit (-10 to +10 ps) and reach 20 ps either side. It also prints t_rst. On the schematics t_rst spreads 202 to 208 ps at tt, 252 to 261 ps at ss_cold and 176 to 181 ps at ff_hot over the same samples, so it is past the 250 ps end of its budget at ss_cold, because the output drivers that balance the offset on both views have slow falling edges. On the drawn PFD it is 349 to 460 ps in `signoff/drawn.toml`, and 306 to 462 ps in `signoff/pfd.toml` (pending).

### CPU time

| Bench | Runs in `signoff run` | CPU per run | Source |
|---|---|---|---|
| `pll` | 3 | 8.1, 7.7 and 7.8 min for the whole-circuit transient at tt, ss_cold and ff_hot, plus about 0.8 min of tuning runs | the bench's `transient_cpu_min` in the CI run above; the tuning decks of its tt run, run alone under `time` in the CI tree of 53b143d |
| `calpath` in `signoff/devsyn.toml` | 30 | 1.10 to 1.82 min; 41.5 min in all | the bench's `cpu_min` in the CI run above |
| `calpath` in `signoff/drawn.toml` | 30 | 1.67 to 2.27 min; 58.1 min in all, 10 of the runs above the 2 minutes a calibration-path run has in the CPU budget (Devsyn architecture, section Verification) | the bench's `cpu_min` in the CI run above |
| `vco` | 3 | 1.1 min | `signoff sim --samples 0` of the bench at tt and ss_cold in the CI tree of 53b143d under `time`, ten such runs at once on 8 cores; the bench has not changed since |
| `vco_startup` | 3 | 0.5 min | as for `vco` |
| `regulator` | 3 | 4 to 5 s | as for `vco` |
| `buffer` | 9 | about 2 s | as for `vco`, three runs in 5 to 6 s |
| `bias_startup` | 15 | about 2.5 s | as for `vco`, without mismatch |
| `logic`, `flow` | 1 each | the rest, about 7 min with the build and the extraction of the drawn blocks | the CI run's total less the above |
| `signoff/cp.toml`, `signoff/pfd.toml`, `signoff/trim_dac.toml` | 1 each | under half a minute each | the CI run's log (14, 27 and 4 s of simulation) |

## Using it

| Command | What it does |
|---|---|
| `make typ` | Runs the whole synthesizer on transistors at the typical corner: power-up, calibration, then lock, and prints the figures. |
| `make check` | Runs the tests and then the whole sign-off, `signoff run signoff/devsyn.toml`, the offset row on the drawn blocks, `signoff/drawn.toml`, and the configuration of each drawn block. |
| `make corners` | Runs every transistor bench at every corner without mismatch. |
| `make mc SEED=1` | Runs the calibration-path bench over the locked number of mismatch samples, drawn from seed `SEED`. |
| `signoff sim signoff/blocks.toml vco_kvco --corner tt` | Runs one block deck of `benches/blocks/` at one corner, outside the sign-off. |
| `make logic` | Builds the calibration logic for co-simulation. Its testbench and flow run as the `logic` and `flow` benches. |
| `make layout` | Draws every block of `layout/` with Magic, one Tcl script a block, into `build/layout/`. |
| `make layout-pictures` | Renders each drawn block into `doc/CELL_layout.png` with KLayout (`layout/png.py`). The pictures in `doc/` are generated this way. |
| `signoff run signoff/cp.toml` | Checks one drawn block: DRC, LVS, extraction and its own row on the extracted netlist. |

The figures above come from the sign-off command `signoff`, which is a tool this project needs: it runs the project's benches at the corners and samples of the locked specification and judges every figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Drawn blocks

Three blocks are drawn in Magic from the kit's own device generators and wired by hand. Each has its own configuration of kind analog, with one row judged on its extracted netlist. `signoff/drawn.toml` runs the calibration-path bench with the PFD, the pump and the trim DAC all extracted and judges the static phase offset row on them, at every corner over 10 samples. In `signoff/devsyn.toml` only the trim DAC's extracted netlist replaces its schematic so far: the drawn PFD's wiring puts its reset width outside the budget, so the PFD and the pump still run from their schematics there (`signoff/pending`).

| Block | Configuration | Area | Wiring | Own row | Layout |
|---|---|---|---|---|---|
| trim_dac | `signoff/trim_dac.toml` | 1030 µm² | 121 fF | worst step error over every code, at most 0.5 LSB over 20 samples (0.287 LSB worst) | `doc/trim_dac_layout.png` |
| cp | `signoff/cp.toml` | 14,979 µm² | 1518 fF | change of up − down between a lock voltage and 0.5 or 1.1 V, at most 1.5% of Icp (0.33% worst) | `doc/cp_layout.png` |
| pfd | `signoff/pfd.toml` | 7765 µm² | 816 fF | t_rst 150 to 250 ps (pending) | `doc/pfd_layout.png` |

`signoff/cp.toml` also holds a planted layout fault (`tests/cases/cp_switch_drain.patch`, a steering switch wired to the wrong node), which LVS must catch.

## Tools

The project needs the tools of the chip machine image: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, xschem, OpenROAD-flow-scripts with sky130hd, Magic, the SKY130 PDK under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`, for the layout pictures only), Python 3 with numpy, scipy and pytest (`requirements.txt`), and `signoff`. CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | One xschem schematic and symbol for each leaf cell |
| `spice/` | Hand-written SPICE above the leaf cells: `counter.spice` and the analog top `pll_core.spice` |
| `rtl/`, `tb/`, `flow/` | Calibration logic, its testbenches, and its OpenROAD configuration |
| `benches/` | Sign-off benches (decks and Python command benches) and block decks in `benches/blocks/` |
| `devsyn/` | Waveform measurements and the code that writes the command benches' decks |
| `tests/` | Tests of the measurement code, with their inputs in `tests/cases/` |
| `layout/` | One Magic Tcl script for each drawn block, and the picture script |
| `doc/` | Design review, design notes, crossings, layout pictures |
| `signoff/` | Configuration, the locked limits and the pending list |

## Interface rules

The loop filter has no preset circuit, so `cal_req` must stay low after a first power-up until the loop has locked. A calibration requested while vctrl is far below 0.5 V finds a wrong trim, because the down source has no headroom there. The whole-synthesizer bench presets the filter to stand for a loop that has acquired.

`ibias` takes 10 µA into the pin. `band[2:0]` and `nsel[3:0]` are static. `nsel` is 11, 12 or 13 for N = 54, 56 or 58.
