# Arming bench on SKY130

benches/arm.sp on the extracted `ringarm` and `spg` of design/sky130.toml, at each corner, one thread a run, the five runs side by side on the machine (The ring line and the arming of its SPG on SKY130, section Arming bench):

```
/usr/bin/time -f "%U %S" signoff sim signoff/vernier_sky130.toml arm --corner CORNER --out build/signoff/arm_CORNER
```

| corner | fires_a | fires_b | fires_c | fires_d | fires_e | spg_pulses a to e | fire_b_ns | fire_e_ns | trig_to_spg_ps | spg_powerup_c | spg_powerup_end_ns | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 0 | 2 | 1 | 1, 1, 0, 2, 1 | 9.3445 | 15.345 | 495.75 | 0 | 0 | 35.6 |
| ss_cold | 1 | 1 | 0 | 2 | 1 | 1, 1, 0, 2, 1 | 9.5559 | 15.556 | 791.47 | 1 | 3.315 | 35.6 |
| ss_hot | 1 | 1 | 0 | 2 | 1 | 1, 1, 0, 2, 1 | 9.5053 | 15.505 | 725.53 | 0 | 0 | 37.0 |
| ff_cold | 1 | 1 | 0 | 2 | 1 | 1, 1, 0, 2, 1 | 9.2501 | 15.25 | 362.73 | 0 | 0 | 35.6 |
| ff_hot | 1 | 1 | 0 | 2 | 1 | 1, 1, 0, 2, 1 | 9.2533 | 15.253 | 367.73 | 0 | 0 | 35.7 |

## Step

The deck runs `tran 10p 28n 0 10p` with default tolerances. A copy with `tran 2p 28n 0 2p` and reltol 1e-4 at ss_cold, the slowest corner, gave the same counts, 791.77 ps from TRIG to the SPG's pulse (0.04% over the deck's 791.47 ps), fires at 9.5563 and 15.556 ns, and the power-up pulse ending at 3.319 ns. It took 127.5 s of CPU against the deck's 35.6 s. The rows count edges and place them within about 1 ns, so the 10 ps step stands.

## Cost in CI

`signoff run` runs the bench at the five corners, about 200 CPU-s, and again at each corner in the copy with the fault `spg_rearm` planted. Both are inside the ring line's share of the CI budget (Novtap architecture, section Build and CI).
