# Top-bench variants: start-up and control sequences

The top bench runs one clean start: reset released with en high and the input clock running.
The variants run the whole circuit the same way (transistors with the drawn interpolator core
from its C-only extraction, every other block from its schematic, cal_fsm in d_cosim) through
the sequences that the logic bench checks around the model, so that the sequences are also
seen with the real detector, divider and input buffer. They are make targets, run once at tt
and 0.8 GHz, and are not rows of the sign-off.

`benches/top_variants.sp` is the top bench with its sources driven by the parameter `variant`.
The input clock is a B source that draws the same trapezoid as the top bench's PWL source
(100 ps edges, through 200 ohm and 30 fF) and can start late, stop, restart at another period,
change its duty cycle or delay clk_n; clk_p parks low and clk_n high while it is stopped. `vq.measure variant` reads the
waveform and prints the state at the end of the run, the number of rises of cal_done, the
calibration clocks from the variant's event to the last rise of cal_done (relock_cycles), and
the usual quadrature, phase-error and duty figures over the periods after that lock.

| variant | sequence | event |
|---|---|---|
| 1 | input clock starts 40 ns after reset release, during the first tap test (SR1) | first clock edge |
| 2 | rst_n released at 5 ns while en is low; en rises at 40 ns (DR8) | en rises |
| 3 | en pulsed low from 60 to 70 ns, in the middle of the search (DR8) | en rises again |
| 4 | cal_recal high from 175 to 185 ns, after lock | cal_recal rises |
| 5 | after lock the input clock stops at 175 ns, en falls at 180 ns, the clock restarts at 0.5 GHz at 190 ns, en rises at 200 ns (RV7, DR11) | en rises |
| 6 | input duty cycle 51 % on both pins (clk_n the complement of clk_p) | none (reset release) |
| 7 | clk_n 10 ps late against the complement of clk_p | none (reset release) |

`make -j7 variants` runs all of them (`signoff sim signoff/vicinal_quad.toml variants --corner tt
--at fclk=800e6 --at variant=N -j 1 --out build/runs/variant_N`). The runs below were made with
the same command into build/runs/varN, all seven side by side on the shared machine, on the
final RTL.

## Results

| variant | cal_done rises | end state | held tap, code | relock (cal clocks from the event) | quad_ok | phase error (deg) | duty I / Q (%) | wall time (s) |
|---|---|---|---|---|---|---|---|---|
| 1 clock starting late | 1 | done | 3, 5 | 24.5 | 1 | 0.545 | 50.49 / 49.77 | 1384 |
| 2 reset with en low | 1 | done | 3, 5 | 27.5 | 1 | 0.547 | 50.48 / 49.76 | 1431 |
| 3 en pulsed low | 1 | done | 3, 5 | 27.5 | 1 | 0.506 | 50.49 / 49.76 | 1635 |
| 4 recalibration | 2 | done | 3, 5 | 28.5 | 1 | 0.506 | 50.49 / 49.76 | 2188 |
| 5 stop, en low, restart at 0.5 GHz | 2 | done | 4, 18 (0.5 GHz) | 24.5 | 1 | 1.897 | 50.23 / 48.81 | 2242 |
| 6 input duty 51 % | 1 | done | 3, 6 | 27.5 (from reset release) | 1 | 2.385 | 51.55 / 49.65 | 1080 |
| 7 clk_n 10 ps late | 1 | done | 3, 6 | 27.5 (from reset release) | 1 | 1.170 | 50.62 / 49.81 | 1090 |

Every variant ends locked with the code that the top bench finds for its clock: tap 3, code 5
at 0.8 GHz, and after the restart of variant 5 tap 4, code 18, the top bench's lock at tt and
0.5 GHz (1.89 deg there). In variant 1 the search waited at its first trial until the monitor saw
the clock, and locked 24.5 clocks after the first clock edge. In variant 2 nothing started
until en rose. In variant 3 the search went back to its start while en was low and ran again
in full. In variant 4 cal_done fell for the rerun and rose again with the same code. In variant 5
the search clock had been stopped since the first lock; en low still reset the search through
the synchroniser on the free-running cal_clk, and en high ran a new search at the new
frequency (the design review's RV7). The wall times are those of seven runs sharing eight
cores with other work, so they are longer than the CPU times.

For comparison, the top bench at tt and 0.8 GHz locks on tap 3, code 5 after 27.5 clocks with
0.49 deg and 49.76 % on Q (CI). The variants measure their periods after the last lock with the
same functions, over a window that starts two periods after it and runs to the end of the
transient.

## What they showed

Variant 3 first ended with cal_err and no lock. en low parks the input buffer and resets the
divider, and the clock monitor still counted the divider's last edges, so the restarted search
saw the input clock as running at once and took the gap before the first edge of the released
divider for a clock that had stopped. The monitor now forgets its history while pd_en is low,
and the logic bench has the case (en low for two clocks at four phases of the divider). The
runs above are on the mended RTL. Variants 1, 2 and 4 also ran on the previous RTL: 1 and 2 gave
the same figures, and 4 relocked one clock earlier (27.5 clocks, 0.507 deg), since a restarted
search now waits for the divider's first edge after pd_en rises.
