# PRE_FLOORPLAN_TCL: the output buffers instantiated by hand in rtl/lessflip_ctrl.sv
# (instances u_*_buf: buf_2, buf_4 and buf_8) are set dont_touch, which the database keeps to
# the end of the flow: buffer removal (the placer's remove_buffers, repair_timing's unbuffer)
# never leaves an analog control driven straight from a flop or a clock gate, and no resizing
# moves the sizes chosen for the macro's loads. The other hand-placed cells (clock gates,
# flops, the wordline's AND) sit on the clock tree, whose builder must reconnect their clock
# pins (a dont_touch instance stops it with ODB-0370); the flow may resize them, never change
# their kind. Fails if it finds none of the buffers.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[regexp {(^|[./])u_[a-z_]+_buf$} [$inst getName]]} {
    $inst setDoNotTouch 1
    incr kept
  }
}
if {$kept == 0} {
  error "keep.tcl: no hand-placed output buffer u_*_buf found"
}
puts "keep.tcl: $kept hand-placed output buffers set dont_touch"
