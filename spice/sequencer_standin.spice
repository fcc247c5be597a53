* lessflip_sram: the sequencer's stand-in for the slice bench strike_busy
* The routed sequencer's output stage alone: the kit buffers that drive its outputs in
* build/ctrl/lessflip_ctrl.spice, of the same kinds, with the flow's wiring capacitance on each
* output (6_final.spef of the routed sequencer, as tools/ctrl2spice.py writes it; typed here).
* Their inputs (the routed netlist's names: pre_q, wl_r, ...) come from PWL sources that
* tools/standin.py stim places where the routed sequencer's flops and gates put them at tt
* (spice/sequencer_standin_timing.txt). So each output's edge and drive are the kit cell's at
* the run's corner, and only the launch inside the sequencer is tt's at 1.8 V, without the
* sequencer's mismatch. strike_busy's row (errors) places its strikes from the run's own
* wordline and SAE. bitline keeps the routed sequencer: with this stand-in its samples' dv moved
* by -47 to +74 mV, with the wordline-to-SAE interval. The comparisons with the routed
* sequencer are in docs/notes/ci-run-time.md.
.subckt sequencer_standin pre_q wl_r rde_q wde_q wde_qn a_t_0 a_t_1 a_t_2 a_t_3
+ a_f_0 a_f_1 a_f_2 a_f_3 AR_0 AR_1 AR_2 AR_3 AR_N_0 AR_N_1 AR_N_2 AR_N_3
+ WL_EN PRE_N WDE WDE_N RDE VDD VSS
* u_pre_buf: sixteen precharge columns
xpre pre_q VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_8
* u_wl_buf: the sixteen row drivers' enable
xwl wl_r VSS VSS VDD VDD WL_EN sky130_fd_sc_hd__buf_8
* u_rde_buf: one gate, the replica's SAE gate
xrde rde_q VSS VSS VDD VDD RDE sky130_fd_sc_hd__buf_2
* u_wde_buf, u_wden_buf: sixteen write drivers each, the same load
xwde wde_q VSS VSS VDD VDD WDE sky130_fd_sc_hd__buf_8
xwden wde_qn VSS VSS VDD VDD WDE_N sky130_fd_sc_hd__buf_8
* g_addr_i.u_ar_buf, u_arn_buf: one predecoder input each
xar0 a_t_0 VSS VSS VDD VDD AR_0 sky130_fd_sc_hd__buf_2
xar1 a_t_1 VSS VSS VDD VDD AR_1 sky130_fd_sc_hd__buf_2
xar2 a_t_2 VSS VSS VDD VDD AR_2 sky130_fd_sc_hd__buf_2
xar3 a_t_3 VSS VSS VDD VDD AR_3 sky130_fd_sc_hd__buf_2
xarn0 a_f_0 VSS VSS VDD VDD AR_N_0 sky130_fd_sc_hd__buf_2
xarn1 a_f_1 VSS VSS VDD VDD AR_N_1 sky130_fd_sc_hd__buf_2
xarn2 a_f_2 VSS VSS VDD VDD AR_N_2 sky130_fd_sc_hd__buf_2
xarn3 a_f_3 VSS VSS VDD VDD AR_N_3 sky130_fd_sc_hd__buf_2
* the flow's wiring on the outputs (fF)
cw_pre PRE_N VSS 0.709f
cw_wl WL_EN VSS 0.491f
cw_rde RDE VSS 0.442f
cw_wde WDE VSS 0.928f
cw_wden WDE_N VSS 0.481f
cw_ar0 AR_0 VSS 0.892f
cw_ar1 AR_1 VSS 1.574f
cw_ar2 AR_2 VSS 1.025f
cw_ar3 AR_3 VSS 0.945f
cw_arn0 AR_N_0 VSS 0.594f
cw_arn1 AR_N_1 VSS 1.497f
cw_arn2 AR_N_2 VSS 0.927f
cw_arn3 AR_N_3 VSS 0.558f
.ends

* One write driver's data line: g_data_i.u_dr_buf, a buf_4 for the far column's 144 um of line
* (the line itself is the read path's); cw is the flow's wiring of DR[i] (0.37 to 2.0 fF).
.subckt sequencer_standin_dr d_q DR VDD VSS cw=1f
xdr d_q VSS VSS VDD VDD DR sky130_fd_sc_hd__buf_4
cw DR VSS {cw}
.ends

* The launch's corner. The stand-in's sources are placed at tt; a deck that runs at other
* corners scales their delays by kl, this probe's delay at the run's corner over its delay at
* tt (the table's "probe" line): the routed sequencer's clock path to a flop in its kit cells,
* from the clock pin's buffer of the stimulus to u_pre_ff, on the flow's wiring and about the
* pins each net drives. CK: two rising edges, the first (D low) clears Q, the second (D high)
* raises it; the delay is from the second edge's midpoint to Q at VDD/2.
.subckt sequencer_standin_probe CK D Q VDD VSS
* the stimulus's clock pin buffer; CLK's wire (3.6 fF) and the three clock gates' CLK pins
xpin CK VSS VSS VDD VDD c0 sky130_fd_sc_hd__clkbuf_4
c0 c0 VSS 10f
* clkbuf_0_CLK; clknet_0_CLK's wire (3.7 fF) and the other leaf buffer's input
xroot c0 VSS VSS VDD VDD c1 sky130_fd_sc_hd__clkbuf_8
c1 c1 VSS 8f
* clkbuf_1_0_f_CLK; its leaf's wire (7.4 fF) and seven other flops' clock pins
xleaf c1 VSS VSS VDD VDD c2 sky130_fd_sc_hd__clkbuf_8
c2 c2 VSS 21f
* u_pre_ff, its output on PRE_N's buffer's input (about 5 fF with the wire)
xff c2 D VSS VSS VDD VDD Q sky130_fd_sc_hd__dfxtp_1
cq Q VSS 5f
.ends
