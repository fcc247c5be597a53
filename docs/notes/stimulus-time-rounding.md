# Stimulus edges rounded onto each other

Seen: the first func run at tt warned "voltage source vs_clk has non-increasing PWL time points"
for every clock edge past 100 ns.

Cause: `tools/accessbench.py stim` wrote PWL times with four significant digits, so 104.95 ns and
105.05 ns (the two ends of a 100 ps edge) were both written as 105 ns.

Fix: times are written with six decimals of a nanosecond. The stimulus of every sequence was
checked once for strictly rising PWL times after the fix.
