# Model bench: a false operating point of the loop deck

The clean-clone `.ci/run` of commit f9a323c stopped the model bench at ss_hot sample 1 with INT2's output common mode at 0.767 V in `benches/model_loop.sp`, so the `sndr` row had no value there and the Rz fault could not be judged. Mismatch draws had shown the same before (draws 10, 19 and 30 at commit e09b572).

## Cause

The deck closes each integrator at DC with a choke from VCM plus half its output difference, which fixes the difference but leaves INT2's output common mode to fp_ota's own feedback. From ngspice's zero guess Newton can settle that loop near 0.77 V, a state that the running loop never reaches. No simulator option of the bench's retries moves it.

## Fix

The deck gives a `.nodeset` of 0.585 and 0.615 V on INT2's outputs (the deck's 30 mV hold) and 0.6 V on INT1's (commit f74d0fc). With it the same sample's run folder gave 64.73 dB with no retry. The nodeset only seeds Newton, so the bench's common-mode check still stops a run that ends elsewhere.
