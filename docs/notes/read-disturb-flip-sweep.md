# The read-disturb bench's flip voltage: a dc sweep of the whole read path

## What failed

The first read_disturb deck took its flip voltage (X2 and X4 of the read cell forced together,
where X1 and X3 fall through VDD/2) with a dc sweep of the forcing source, 0 V to the supply in
5 mV steps, in the same run as the read so that both figures share one draw of mismatch. Two
faults, at sf, 1.98 V, 85 C, nominal devices (`signoff sim benches/records.toml read_disturb
--corner sf --samples 0`):

- The dc analysis solves the whole read path, and the sequencer's DC state at time 0 is not one
  the macro runs in: both bitlines sat at 0 V through the sweep (precharge off), not at the
  supply as at rest. The flip voltage came out the same (0.705 V; the wordline was low, so the
  access devices were off), but it was not the state the bench says.
- Many dc points needed dynamic gmin stepping on that circuit: the sweep took about 5 minutes of
  CPU against 40 s for the read's transient (6 minutes for the whole nominal run), too long for
  30 samples three at a time. With the ramp below the nominal run takes 2 minutes.

## The fix

The same forcing, with the column also held at rest (wordline 0 at 0 V, both bitlines at the
supply, through behavioural conductances enabled only for this analysis), and the forcing
source ramped in a second transient in place of the dc sweep: X1 and X3 are then two
inverters of the forced voltage. A ramp lags the dc transfer, on the high side (the cell alone,
sf, 1.98 V, 85 C, nominal: 0.7050 V from dc; 0.7189 V from a 40 ns ramp, 14 mV high; 0.7065 V
from a 400 ns ramp; 0.7051 V from 4 us), so the bench ramps over 400 ns (5 mV/ns, 1 ns steps)
and its flip voltage reads about 1.5 mV high. The bench prints at_rest = 1 only if the
wordline stayed below VDD/10 and both bitlines above 0.9 VDD throughout, and tools/sweeps.py
refuses a sample without it.
