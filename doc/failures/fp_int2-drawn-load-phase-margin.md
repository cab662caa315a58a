# fp_int2: the drawn core takes INT2 below 60 deg at ss_cold

The stability bench loaded INT2's virtual grounds with schematic comparator and switch slices, their wire-estimate cells and 20 fF a node, and had no fp_resonator. With the extracted core wired as fp_top wires it (both virtual-ground pairs, INT2's outputs into the comparators, the legs to fp_dacres) and fp_resonator from INT2's outputs to INT1's virtual grounds, INT2's differential phase margin was 59.53 deg at ss_cold (unity gain at 284 MHz), against the 60 deg row. The other corners gave 63.41 (tt), 64.99 (ss_hot) and 61.26 deg (ff_hot). The figures on this page come from `signoff sim` of the stability, int2step and model benches: the extracted core with fingers merged in the stability bench, every other block schematic.

## Cause

The drawn core puts 83 to 100 fF of wiring on G2P and G2N. The largest terms were 27.2 fF between G2P and G2N, which counts twice for a differential signal, and 24.6 fF between G2P and G1N. The met1 tracks of the four virtual grounds ran on neighbouring tracks, and their trunks sat 0.31 um apart. INT2's OTA keeps about 1 deg over the row at ss_cold on the estimated load, which does not cover the real one.

Scaling the extraction's capacitors shows how little the wiring alone can give back. Without the G2P to G2N coupling the margin is 60.10 deg, with every wiring capacitor on G2P and G2N halved it is 60.18 deg, and with all of them removed 60.99 deg.

## Attempts

1. Layout. The right-hand trunks at a 1.5 um pitch gave 59.68 deg, at 2.5 um 59.69 deg, and at 1.5 um with INT2's trunks nearest the switch block and VCM between them and INT1's 59.72 deg. Keeping the four virtual-ground tracks off neighbouring tracks as well gave 59.73 deg and made each slice 2.5 um taller. The coupling fell (G2P to G2N from 27.2 to 15.5 fF, G2P to G1N from 24.6 to about 12 fF), but the margin moved by 0.2 deg. Putting the virtual grounds on the shared middle diffusion of each switch NMOS was tried as an edit of the extracted netlist only and gave 0.13 deg more.
2. OTA current. A tail and folding sinks 20% and 40% larger raised the step share at ss_hot to 91.72% and 92.23%, but took the margin at ss_cold down to 59.06 and 58.63 deg.
3. Cz. With the trunks of the first attempt, Cz of 6.15, 6.2 and 6.25 um (80 to 82 fF at tt, against 78 fF) gave 60.06, 60.39 and 60.72 deg at ss_cold and step shares of 90.60, 90.28 and 89.97% at ss_hot. 6.5 um gave 62.15 deg and 88.39%. At 6.2 um the model bench at ss_hot gave 65.85, 64.09 and 63.90 dB over its three samples, against 65.62, 64.75 and 64.31 dB with 78 fF on the same design, so the worst draw fell by 0.41 dB and one draw by 0.66 dB. The change was left out.

## Result

The trunk order and pitch of the first attempt are kept: G2P, G2N, VCM, G1P and G1N at a 1.5 um pitch, which leaves every slice as it was and widens the core by 3.6 um. G2P now carries 85 fF of wiring and G2N 77 fF, with 19.4 fF between them and 12.1 fF from G2P to G1N. INT2's margin is 59.72 deg at ss_cold (292 MHz), 63.61 at tt, 65.18 at ss_hot and 61.39 deg at ff_hot. The row stays unmet with that figure and is listed in `signoff/pending`.

A larger Cz is the direct cure, and it needs a loop whose SNDR at ss_hot can pay for about 0.03 ns more of direct-path delay, or an INT2 compensation that does not set phase margin at ss_cold against step share at ss_hot. The step share is still judged with the schematic slices and their estimates, because the int2step bench was not changed.
