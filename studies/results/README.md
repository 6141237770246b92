# Study results

## Corner crossings

The locked corners hold each process at one temperature and one supply, while the specification's range is -40 to 85 C and VDD +-5 % at every process corner. The corner crossings study runs each built cell's benches on the extracted netlists at the crossings of that range and writes one table a kit (corner_crossings_sky130.md and corner_crossings_sg13g2.md).

A kit has 44 points. Each of the five processes with nominal passives, and six processes with the passives set against the transistors, is run at -40 and 85 C and at both supply limits (1.14 and 1.26 V on SKY130, 0.855 and 0.945 V on SG13G2):

| Corner | Process | Resistors and capacitors, SKY130 | SG13G2 |
|---|---|---|---|
| tt_rc_nom, ss_rc_nom, ff_rc_nom, sf_rc_nom, fs_rc_nom | tt, ss, ff, sf, fs | nominal | nominal |
| ss_rc_high (ss_rc_wcs) | ss | high | wcs |
| ff_rc_low (ff_rc_bcs) | ff | low | bcs |
| sf_rc_high, sf_rc_low (sf_rc_wcs, sf_rc_bcs) | sf | high, low | wcs, bcs |
| fs_rc_high, fs_rc_low (fs_rc_wcs, fs_rc_bcs) | fs | high, low | wcs, bcs |

The corners are defined in the study configurations (studies/crossings_sky130.toml and studies/crossings_sg13g2.toml), which include the project's configuration. Their temperature and supply are placeholders, because the study sets both with `--at`. On SG13G2 the HBT corner stays typical, since the pump has no HBT.

On SKY130 the study runs the pump, divider, decision, offset (no mismatch), wellload, pattern and leakage benches at all 44 points, then the offset bench with 40 mismatch samples at the locked mismatch corners (tt, ss_cold, ff_hot) crossed with the same four temperature and supply points. On SG13G2 only the pump is built, so only its bench is run. Note that `--corner` replaces each row's own corner list, so comparator_decision (ss_cold) and well_load_match (tt) are judged at every crossing as well.

Each results file gives the cost and the calls, a summary with each row's worst value, its point and the number of points missed, the pump bench's forward-bias and stress figures, and each row's value at every point. The rows are those of the configuration, so a row added to a bench shows up without a change to the study.

### Running the study

Run it from the project's root:

```
bash studies/corner_crossings.sh sky130 -j 3
bash studies/corner_crossings.sh all -j 3
```

The script builds the GDS, runs each bench in its own `signoff sim` call in a fresh run folder from `mktemp -d`, and prints each call's rows as it goes. It stops with a non-zero exit when a call fails, voids a run, prints no row, leaves out a row of the configuration, misses a point, or prints a line that it cannot read. A missed row is a result, not a failure. With `--bench pump,divider` or `--corners tt_rc_nom,ss_rc_nom` the study runs a subset and leaves its table in the run folder instead of this folder.

### Cost

The run of commit 9109dfd with -j 6 took 3,173 core-seconds on SKY130 (the mismatch call alone
1,379, the pattern bench 600, the pump 472) and 1,012 on SG13G2, in 559 and 182 s of wall time.
The first run, at commit 57c48b1 with the pump bench of one start and -j 3, took 3,002 and 671.

### Runs

The tables here are those of the run of commit 9109dfd, with the pump bench's three starts,
its start check and its held run that grows where the current drifts. doc/crossings.md gives
their summary. The first run, at commit 57c48b1, used the pump bench before those changes. It
found the same SKY130 misses of pump_fwd and well_load_match, read pump_iout at sf, -40 C,
1.14 V with the passives low as 6.978 uA, met, because its held run ended before the wells had
settled (doc/pump.md, Bench), and on SG13G2 it read 1,055 and
1,058 mV of stress at ss, -40 C, 0.945 V (nominal and wcs passives), because the initial
operating point had failed gmin stepping there and started VNW at the wrong level (DR-21).
