# Sizing tables

The devices of sukcco are sized by hand from the tables in this folder. They hold the gm/ID figures of the thin-oxide transistors `sg13_lv_nmos` and `sg13_lv_pmos` and the delay, charge and input capacitance of one inverter of the ring kind. Every figure comes from ngspice with the IHP SG13G2 PSP models at schematic level, without layout parasitics.

The tables are made from the project root with

```
make tables
```

which runs `python3 tables/sweep.py`. The script needs ngspice, Python 3 with numpy and the `PDK_ROOT` variable of the PDK. It runs every deck in batch mode with one thread in a temporary folder, at most two decks at once, and takes under a minute. It exits with a non-zero status when a simulation fails or a figure cannot be read, and then leaves the existing tables untouched. Each table starts with a comment line that marks it as generated and a header row. The tables are never edited by hand.

| File | Contents |
| --- | --- |
| `sweep.py` | generator of the three tables |
| `gmid.sp` | deck template of the device sweep |
| `inverter.sp` | deck template of the inverter bench |
| `gmid_nmos.csv` | gm/ID table of `sg13_lv_nmos` |
| `gmid_pmos.csv` | gm/ID table of `sg13_lv_pmos` |
| `inverter_delay.csv` | delay, charge and input capacitance of the inverter |

The deck templates contain `$name` fields that `sweep.py` fills in before each run.

## Corners

| Corner | Model section | Temperature (C) |
| --- | --- | --- |
| tt | `mos_tt` | 27 |
| ss | `mos_ss` | -20 |
| ff | `mos_ff` | 85 |

No resistor or capacitor of the PDK is used in these benches, so only the MOS section changes with the corner. The supply voltage of a corner does not enter the tables, because every bias is swept.

## Device tables

Each transistor is 10 um wide with a single finger, and its source and body are grounded. The gate voltage is swept from 0.1 to 1.2 V in 5 mV steps and every fifth point is written, so the tables have a 25 mV grid. For the PMOS the voltages and currents are given as magnitudes.

| Condition | Values |
| --- | --- |
| Channel length | 0.13, 0.5, 1 and 2 um |
| Drain voltage | 0.3 and 0.6 V |
| Gate voltage | 0.1 to 1.2 V |

| Column | Unit | Meaning |
| --- | --- | --- |
| `corner` | | model corner |
| `temp_c` | C | temperature |
| `l_um` | um | channel length |
| `vds_v` | V | drain-source voltage |
| `vgs_v` | V | gate-source voltage |
| `id_ua_per_um` | uA/um | drain current per width |
| `gm_id_per_v` | 1/V | transconductance efficiency gm/ID |
| `gm_gds` | | intrinsic gain gm/gds |
| `vdsat_v` | V | saturation voltage (PSP `vdss`) |
| `vth_v` | V | threshold voltage (PSP `vth`) |

The current, gm, gds, saturation voltage and threshold are read from the operating point of the PSP model. The model gm is checked against the slope of the swept current, and the script stops when the two differ by more than 3 %.

Note that the threshold depends strongly on the channel length. The NMOS threshold is lower at 2 um than at 0.13 um, so gm/ID should be read at the length that will be drawn.

## Inverter table

The inverter has a PMOS of width Wp and an NMOS of width Wn with the same length and one finger each. The PMOS body is tied to the rail of its own inverter and the NMOS body to ground. Each rail is an ideal source at the rail voltage.

The inverter under test is driven by a copy of itself. A ramp from 0 V to the rail voltage reaches the driver through 1 kOhm, and the driver output carries the same load capacitor as the inverter under test. The edge at the gate of the inverter under test is therefore close to the edge it sees inside the ring. A zero-volt source in the gate lead of the inverter under test measures its input charge.

The ramp time is set to the slower of the two measured delays, and each half cycle lasts about twenty ramp times. The script repeats a run with a longer ramp until the output settles within 1 % of the rail in both halves, and repeats it again when the ramp time and the slower delay differ by more than a factor of two.

| Condition | Values |
| --- | --- |
| Wn/Wp/L | 0.5/1/0.13, 1/2/0.13 and 1/2/0.5 um |
| Rail voltage | 0.5, 0.6, 0.7, 0.8 and 0.9 V |
| Load | 20, 50, 100, 300 and 1000 fF |

| Column | Unit | Meaning |
| --- | --- | --- |
| `corner` | | model corner |
| `temp_c` | C | temperature |
| `wn_um` | um | NMOS width |
| `wp_um` | um | PMOS width |
| `l_um` | um | channel length of both devices |
| `rail_v` | V | rail voltage |
| `load_ff` | fF | load capacitor at the output |
| `tphl_ps` | ps | delay from the rising input to the falling output |
| `tplh_ps` | ps | delay from the falling input to the rising output |
| `q_cycle_fc` | fC | charge drawn from the rail over one rise and one fall |
| `cin_ff` | fF | input capacitance with the load present |

Delays are taken between the 50 % points of the gate and output voltages. The cycle charge contains the load charge, the charge of the device capacitances and the crossover charge. The static leakage of each output state is subtracted, so the figure does not depend on the length of the window. The input capacitance is the mean gate charge of the falling and the rising input edge divided by the rail voltage. It includes the Miller charge of the gate-drain capacitance, because the output swings during the measurement.

The load is the explicit capacitor only. Inside the ring the input capacitance of the next stage and the wiring add to it.
