# A 5% step of M4 on SKY130

The layout generator places the cell anew for every set of sizes, so a small change of sizes could move the stage delay through placement as much as through the device. This run steps M4's width by 5% either way from the sizes of the lighter cell before the sizer (commit 7275484: M4 3.0 um in two fingers in the 6.5 um tile, M3 3.5 um, INV5's NMOS 1.75 um). It rebuilds the views and runs the cell bench at tt on the extracted cells, with nothing else changed.

| M4 width (um) | 0.75 V (ps) | 0.85 V (ps) | 1.0 V (ps) | 1.2 V (ps) | 1.8 V (ps) |
|---|---|---|---|---|---|
| 2.85 | 509.1 | 231.6 | 130.3 | 99.1 | 88.8 |
| 3.00 | 480.5 | 222.2 | 126.8 | 97.9 | 88.3 |
| 3.15 | 455.4 | 213.9 | 123.8 | 96.8 | 87.9 |
| change for -5% | +6.0% | +4.2% | +2.8% | +1.2% | +0.6% |
| change for +5% | -5.2% | -3.7% | -2.4% | -1.1% | -0.5% |

Every step moves the stage delay the expected way. Both steps fall smoothly on either side of the design's figures, so placement added no jump of its own here. Every change is under 5% except the -5% step at 0.75 V, which is +6.0%. There the discharge is set by M4 almost alone, so a 5% narrower M4 should slow it by about 1/0.95, or 5.3%. It slows a little more because the keeper's share of the current grows. Near the lock point (about 0.95 V at tt) the change is 2.4 to 2.8%. Only this one step of one device at one corner was run. The same step in the first 8 um tile, with the sizes of that time, gave the same picture.

## Commands

For each width, design/sky130.toml was copied with `m4 = {w = 2.85, l = 0.15}` or `{w = 3.15, l = 0.15}` into a copy of the project, and there

```
python3 -m novtap views sky130
signoff sim signoff/vernier_sky130.toml cell --corner tt
```

gave the stage delays `td_ps_1` to `td_ps_5` of the cell bench. The 3.00 um row is the tt run of `signoff run signoff/vernier_sky130.toml` on the project at that commit. Each run took about a minute of CPU.
