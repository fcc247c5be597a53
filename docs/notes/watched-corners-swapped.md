# The watched corners taken at the easiest write corner

## What failed

The watched-corners record (design review DR-7) took the "write margin at sf" as the hardest
write: sf at 1.62 V, -40 C, on the reading that sf is the weak NMOS. In this kit's models it is
the other way round: sf moves the nfet_01v8 threshold by -27 mV and its mobility by +5 %, the
pfet_01v8 threshold by -37 mV, so sf has the strong NMOS and the weak PMOS (single devices,
W/L 1/0.15 um, 1.8 V, 27 C: nfet 514, 476, 438 uA and pfet 159, 183, 207 uA at sf, tt, fs). The
record's write margin at "sf" (664 mV worst of 30) was therefore that of the strong access
devices against the weak pull-ups, the easiest write there is, and its bitline differential the
largest swing; neither watched what it was meant to. The record was also older than the sense
enable from the replica bitline.

## The fix

The locked corners now run fs at 1.62 V, -40 C, high R and C (weak access against strong
pull-ups: writing, a struck low node's recovery, the replica's least swing) and sf at 1.98 V,
85 C, low R and C (strong access against weak pull-ups: read disturb). `make watched` runs write
margin and bitline differential at fs and ss, both 1.62 V, -40 C, and adds the read-disturb
figure at sf (benches/read_disturb.sp); the crossings record names each of its points by the
process, supply and temperature it runs at, since a corner's name no longer tells them.
