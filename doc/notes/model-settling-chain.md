# Settling residue summed past the way that took over

The row settle failed at slow in a clean-clone run of `signoff run signoff/midstep_sar.toml`:
129.9 uV against its limit of 100 uV, while typ and fast stayed below 1 uV.

## Cause

The model's residue of a stepped capacitor added one exponential for each of its four steps, each
decaying with the time constant of its own way up to the decision. The worst entry was b16 at the
next decision: its 1q way (11.1 kOhm at slow, 19.4 ns with the capacitor's series capacitance) left
6.5 mV at the instant its low way took over, and the sum let that 6.5 mV keep decaying with 19.4 ns
for another 76 ns, to 127 uV. Once the low way closes, the 1q way is open and the plate is driven by
the low way alone, so what the 1q way left decays with the low way's 5.3 ns. The sum is right only
when every step has the same time constant, which is how the model's test had checked it.

## Fix

`settling_matrix` chains the steps: the error at the start of step n, plus the step, decays with
step n's time constant until step n+1 or the decision. A test with a slow third way and a fast last
one checks the chain against the closed form. `signoff sim signoff/midstep_sar.toml settling` then
gives 0.148 uV at slow (from the slow run's way resistances, read back through the fixed model) and
0.1996 uV at typ; the planted fault low_way_narrow still gives 58,370 uV at typ.
