# Top-bench variants: start-up and control sequences

The top bench runs one clean start: reset released with en high and the input clock running.
The variants run the whole circuit the same way (transistors with the drawn interpolator core
from its C-only extraction, every other block from its schematic, cal_fsm in d_cosim) through
the sequences that the logic bench checks around the model, so that the sequences are also
seen with the real detector, divider and input buffer. They are make targets, run once at tt
and 0.8 GHz, and are not rows of the sign-off.

`benches/top_variants.sp` is the top bench with its sources driven by the parameter `variant`.
The input clock is a B source that draws the same trapezoid as the top bench's PWL source
(100 ps edges, through 200 ohm and 30 fF) and can start late, stop, and restart at another
period; clk_p parks low and clk_n high while it is stopped. `vq.measure variant` reads the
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

VARIANT_TABLE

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
runs above are on the mended RTL; variants 1, 2 and 4, which also ran on the previous RTL, gave
the same figures there.
