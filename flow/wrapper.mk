# lessflip_wrapper: the macro integrated as a hard macro by the kit's stock OpenROAD flow (ORFS,
# sky130hd), a register stage on its bus side; not part of CI. Included by the top Makefile;
# paths are relative to the repository root.
#   make wrapper   flow/wrapper/run.sh: ORFS from the wrapper's RTL to its routed layout in
#                  build/wrapper/ (GDS: results/sky130hd/lessflip_wrapper/base/6_final.gds), with
#                  the macro's LEF and GDS from make macro; then the detailed route's DRC count,
#                  the check that the macro's VDD and VSS straps reach the grid, and the run's
#                  wall and CPU time (the log: build/wrapper_run.log). Fails on a flow error, a
#                  DRC violation or an unjoined supply.

WRAPPER_MACRO := build/layout/lessflip_sram_macro
.PHONY: wrapper
wrapper: $(WRAPPER_MACRO).gds $(WRAPPER_MACRO).lef
	@mkdir -p build
	/usr/bin/time -o build/wrapper_time.txt -f 'wrapper: wall %e s, CPU %U s user + %S s system' \
	  env PDK_ROOT=$(or $(PDK_ROOT),/opt/pdk) FLOW_HOME=$(or $(FLOW_HOME),/opt/orfs/flow) \
	  flow/wrapper/run.sh > build/wrapper_run.log 2>&1 || { tail -40 build/wrapper_run.log; exit 1; }
	@grep -E '^(wrapper|power_check):' build/wrapper_run.log; cat build/wrapper_time.txt
