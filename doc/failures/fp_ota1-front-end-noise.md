# fp_ota1: front-end noise against INT1's phase margin

The noise run of benches/model_loop.sp gives 75.3 nV/rtHz at ss_hot, averaged over 1 kHz to 1 MHz and referred to the input. We tried to lower it by 15% by changing fp_ota1 alone. No sizing reached that, and the sizings that came closest took INT1's phase margin below 60 deg. fp_ota1 is left as it was. Every figure below comes from .noise of a clocked circuit, so it is an estimate.

## Where the noise comes from

The split below is each source's share of the band-averaged input power.

| Source | tt | ss_hot |
|---|---|---|
| Replica step leg Xrleg1 of the testbench | 38% | 39% |
| Rin pair and one path's Rdac1 pair | 38% | 39% |
| fp_ota1 sinks (MSF, MSC) | 19% | 17% |
| fp_ota1 input pair | 4% | 3% |
| fp_ota1 top sources | 1% | 1% |

The sinks carry 1/f noise as well as white noise, and they give 77% of the 162 nV/rtHz at 1 kHz (tt).

Note that the deck's replica step leg is a 20 kOhm resistor whose current Fstep1p and Fstep1n copy into both virtual grounds. The .noise run counted its thermal noise even though the leg only drives the step run. With both copies set to zero in a scratch copy of the deck, the front end gives 48.4 nV/rtHz at tt and 58.5 at ss_hot rather than 61.7 and 75.3. The deck now sets the copies to zero for its noise run, so the model bench's noise figure no longer holds the step leg. The four resistors set a floor of 36.5 nV/rtHz at tt and 44.8 at ss_hot. Even a noiseless fp_ota1 would lower the deck's ss_hot figure by only 11%.

## What was tried

| Change to fp_ota1 | tt | ss_hot | ss_cold | ff_hot | pm1 (deg) |
|---|---|---|---|---|---|
| None | 61.7 | 75.3 | 50.8 | 64.2 | 77 to 79 |
| Sinks at L = 8 um, same W/L | 59.9 | 73.7 | | | |
| Tail doubled, pair W = 600 um, MSF W = 176 um | 57.9 | 71.1 | | | 63.2 tt, 62.6 ss_hot, 59.3 ss_cold, 65.3 ff_hot |
| As above, sinks at L = 8 um (MSF W = 300 um, MSC W = 118.4 um) | 57.0 | 70.3 | 46.1 | 60.1 | 48.0 tt |
| Tail tripled, pair W = 800 um, sinks at L = 8 um | 56.2 | 69.3 | | | |

Noise is in nV/rtHz, averaged over 1 kHz to 1 MHz. Blank cells were not run.

The doubled tail with long sinks removed most of the flicker (84 nV/rtHz at 1 kHz at tt, from 162) and cut fp_ota1's own share to 8% of the power. It took about 140 uA more supply current at tt and 189 uA at ss_hot, and start-up settled in 110.6 ns at tt. Without the step leg it gives 42.1 nV/rtHz at tt and 51.7 at ss_hot, 12% below the present design.

The doubled tail with the present sinks sped up INT1 (step fit tau 0.97 ns at tt, from 1.31 ns) and raised its loaded gain to 44.7 dB, but left pm1 at 59.3 deg at ss_cold.

## Why it fell short

Most of the noise that remains comes from the resistors and the step leg, which fp_ota1 cannot change. With the present sinks, the extra pair current raises INT1's unity-gain frequency to 97 MHz at tt and pm1 falls to 59.3 deg at ss_cold. With long sinks the unity-gain frequency stays at 75 MHz, but the larger sinks load the folding nodes and pm1 falls to 48 deg at tt. A lower front-end figure for the model needs the step leg left out of the noise run first. Beyond that, the sinks' share can only come down if the folding-node pole is moved out as well.
