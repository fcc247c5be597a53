# Whole-macro runs killed for memory

The runs named sf in this note ran the sf process at 1.62 V, -40 C with high R and C, the
corner as the project had it before its lock was corrected; in this kit's models that is the
strong NMOS with the weak PMOS. The corner named sf now runs at 1.98 V, 85 C with low R and C,
and fs (the weak NMOS with the strong PMOS) at 1.62 V, -40 C with high R and C.

Seen: in a whole `signoff run` on this machine (8 cores, 24 GB), pattern at ss and sf and func
at tt stopped without a figure; the kernel log showed ngspice processes killed for want of
memory. Each whole-macro run held 3.9 GB: a 1 ns run of the func deck at tt reached a resident
size of 3.9 GB, a strike run (16 cells and a precharge, about 200 devices) 158 MB.

Cause: the kit's transistor models are subcircuits that hold their own `.model` cards, with
parameters of the instance in them, so ngspice copies the model cards for every transistor:
about 0.55 MB a device, 3.9 GB for the 6500 devices of the macro and its drivers. Eight runs at
a time, five of them whole-macro runs, needed more than the machine has.

Fix: CI runs `signoff run` with four runs at a time (`tests/run_all.sh`), 16 GB at the most.
The circuit is not changed for it: every cell stays its own instance.

Cause, measured again (`docs/notes/ci-run-time.md`, Memory): what stays is the text of the
expanded deck, all 48 binned cards of each transistor instance, not the parsed model cards
(800 transistors: 553 MB through the kit's subcircuits, 56 MB through a copy of the subcircuit
with only the card used, 37 MB with 800 plain model cards). No ngspice start-up setting lowered
it, so four whole-macro runs at a time stays the most.
