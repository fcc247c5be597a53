# MACRO_PLACEMENT_TCL (flow/wrapper/config.mk): the macro in the upper part of the core, its
# bottom edge (all its signal pins, on met2) facing the band of standard-cell rows below it,
# where the wrapper's registers sit and its own pins leave on the die's bottom edge.
# x = 35 x 0.46 um: the macro's pins lie on its own 0.46 um met2 pitch (centres at 0.23 +
# 0.46 k from its origin), so this puts every pin on the platform's met2 tracks (offset
# 0.23 um from the die's origin). y = the core's bottom (5.44) + 19 rows of 2.72 um: a row
# boundary, 51.7 um of rows below the macro. -exact keeps the point as written.
place_macro -macro_name u_sram -location {16.10 57.12} -orientation R0 -exact
