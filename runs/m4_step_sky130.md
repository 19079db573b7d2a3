# A 5% step of M4 on SKY130

The layout generator places the cell anew for every set of sizes, so a small change of sizes could move the stage delay through placement as much as through the device. This run steps M4's width by 5% either way from design/sky130.toml (3.0 um, two fingers in the 8 um tile), rebuilds the views and runs the cell bench at tt on the extracted cells, with nothing else changed.

| M4 width (um) | 0.75 V (ps) | 0.85 V (ps) | 1.0 V (ps) | 1.2 V (ps) | 1.8 V (ps) |
|---|---|---|---|---|---|
| 2.85 | 472.0 | 226.3 | 131.8 | 100.1 | 89.2 |
| 3.00 | 446.1 | 217.8 | 128.4 | 98.8 | 88.8 |
| 3.15 | 423.6 | 210.3 | 125.4 | 97.7 | 88.4 |
| change for -5% | +5.8% | +3.9% | +2.6% | +1.3% | +0.5% |
| change for +5% | -5.0% | -3.4% | -2.3% | -1.1% | -0.5% |

Every step moves the stage delay the expected way, and by less than 5% except at 0.75 V. There the discharge is set by M4 almost alone, so a 5% narrower M4 should slow it by about 1/0.95, or 5.3%, and a little more because the keeper's share of the current grows. Near the lock point (about 0.95 V at tt) the change is 2.3 to 2.6%. Both steps fall smoothly on either side of the design's figures, so placement added no jump of its own here. One step of one device at one corner is all that was run.

## Commands

For each width, design/sky130.toml was copied with `m4 = {w = 2.85, l = 0.15}` or `{w = 3.15, l = 0.15}` into a copy of the project, and there

```
python3 -m novtap views sky130
signoff sim signoff/vernier_sky130.toml cell --corner tt
```

gave the stage delays `td_ps_1` to `td_ps_5` of the cell bench. The 3.00 um row is the same command on the project as committed. Each run took about a minute of CPU.
