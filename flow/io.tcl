# IO_CONSTRAINTS (flow/config.mk): the sequencer's pin sides and their order, for its place in
# the macro. The macro puts the sequencer in its bottom-left corner: the macro's own input pins
# below it, the 16 columns' periphery to its right, the row decoder above it. The stock
# place_pins (3_2_place_iop) still chooses the tracks; these constraints, which the floorplan
# stores in the database, only keep each pin on its edge and each edge's pins together in the
# order written. Layers stay the platform's: met2 on the north and south edges (IO_PLACER_V),
# met3 on the east (IO_PLACER_H). The west edge gets no pin (it is the macro's boundary).
#
# Order along an edge, as place_pins lays a group with -order: left to right on the south and
# north edges, bottom to top on the east edge (docs/notes/flow-pin-sides.md has the table).

# South: the macro's inputs, straight down to the macro's boundary. Clock and reset first,
# then the access's controls and address, then the data, bit 0 first.
set south {CLK RST_N CS WE A[0] A[1] A[2] A[3]
           D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7]
           D[8] D[9] D[10] D[11] D[12] D[13] D[14] D[15]}

# East: to the columns' periphery. The three lines that every column takes (PRE_N, WDE,
# WDE_N) lowest, then each column's registered data, column 0 first.
set east {PRE_N WDE WDE_N
          DR[0] DR[1] DR[2] DR[3] DR[4] DR[5] DR[6] DR[7]
          DR[8] DR[9] DR[10] DR[11] DR[12] DR[13] DR[14] DR[15]}

# North: to the decoder, each address bit's true and complement rail side by side, bit 0
# first, then the word line enable and the read enable (the replica's SAE gate beside it).
set north {AR[0] AR_N[0] AR[1] AR_N[1] AR[2] AR_N[2] AR[3] AR_N[3] WL_EN RDE}

foreach {side pins} [list bottom $south right $east top $north] {
  set_io_pin_constraint -region $side:* -pin_names $pins
  set_io_pin_constraint -group -order -pin_names $pins
}
