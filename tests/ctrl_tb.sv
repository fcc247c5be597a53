// Bench of lessflip_ctrl (RTL or the synthesised netlist) on the kit cell models.
//
//   iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/ctrl/ctrl_tb \
//     tests/ctrl_tb.sv rtl/lessflip_ctrl.sv $KIT/primitives.v $KIT/sky130_fd_sc_hd.v
//   vvp build/ctrl/ctrl_tb
//
// Two cycles of reset, then a write and a read. CS is held high from the write's
// E0 through its E4: the read must start at E4 and not before. Every output is
// sampled twice a cycle, 2.0 ns after the rising edge (high phase, after the
// 1 ns unit delay of the flops) and 2.0 ns after the falling edge (low phase),
// and compared with the sequence the column and row circuits expect.

`timescale 1ns / 1ps
`default_nettype none

module ctrl_tb;

    localparam real T = 5.0;                 // 200 MHz

    logic        CLK = 1'b0, RST_N = 1'b0, CS = 1'b0, WE = 1'b0;
    logic [3:0]  A = 4'h0;
    logic [15:0] D = 16'h0000;
    wire  [3:0]  AR, AR_N;
    wire  [15:0] DR;
    wire         WL_EN, PRE_N, WDE, WDE_N, SAE;

    lessflip_ctrl dut (.*);

    always #(T / 2) CLK = ~CLK;

    int errors = 0;
    int cyc    = -1;                         // rising edges since the first, 0-based

    // Expected control word per half cycle: {WL_EN, PRE_N, WDE, WDE_N, SAE}.
    localparam logic [4:0] IDLE = 5'b0_0_0_1_0;
    localparam int W = 3;                    // write E0 (edge index), see stimulus
    localparam int R = W + 4;                // read E0: exactly four cycles later

    function automatic logic [4:0] expect_ctl(int c, bit high);
        if (c == W) return high ? 5'b1_1_1_0_0 : 5'b0_1_1_0_0;   // write: WL E0..F0, PRE_N/WDE E0..E1
        if (c == R) return high ? 5'b1_1_0_1_0 : 5'b0_1_0_1_1;   // read: WL E0..F0, SAE F0..E1
        return IDLE;
    endfunction

    task automatic check(string what, logic [63:0] got, logic [63:0] want);
        if (got !== want) begin
            errors++;
            $display("FAIL  t=%0.1f ns cycle %0d %s: got %h, want %h", $realtime, cyc, what, got, want);
        end
    endtask

    always @(posedge CLK) begin
        cyc <= cyc + 1;
        #2.0;
        if (cyc >= 2) check("control (high phase)", {WL_EN, PRE_N, WDE, WDE_N, SAE}, expect_ctl(cyc, 1));
        #2.5;
        if (cyc >= 2) check("control (low phase)", {WL_EN, PRE_N, WDE, WDE_N, SAE}, expect_ctl(cyc, 0));
        // Address rails: return to zero, the new address from E0 to E1 only.
        if (cyc == W) begin
            check("AR", AR, 4'h5); check("AR_N", AR_N, 4'ha);
        end else if (cyc == R) begin
            check("AR", AR, 4'hc); check("AR_N", AR_N, 4'h3);
        end else if (cyc >= 2) begin
            check("AR", AR, 4'h0); check("AR_N", AR_N, 4'h0);
        end
        if (cyc >= 2 && cyc < W) check("DR", DR, 16'h0000);   // cleared by reset
        if (cyc >= W && cyc < R) check("DR", DR, 16'ha5c3);   // held from the write's E0
        if (cyc >= R)            check("DR", DR, 16'h0f0f);   // loaded at the read's E0 only
    end

    // Edge log, for the waveform order in the transcript.
    always @(WL_EN) $display("%8.2f ns  WL_EN = %b", $realtime, WL_EN);
    always @(PRE_N) $display("%8.2f ns  PRE_N = %b", $realtime, PRE_N);
    always @(WDE)   $display("%8.2f ns  WDE   = %b  WDE_N = %b", $realtime, WDE, WDE_N);
    always @(SAE)   $display("%8.2f ns  SAE   = %b", $realtime, SAE);

    // No word line while precharge is on (once the PRE_N flop has switched: 1 ns
    // unit delay here, one clock-to-Q against one latch-and-gate path on silicon),
    // no sense amplifier during a write.
    always @(posedge WL_EN) #1.5 if (PRE_N !== 1'b1) begin errors++; $display("FAIL  WL_EN with PRE_N low"); end
    always @(posedge SAE) if (WDE !== 1'b0) begin errors++; $display("FAIL  SAE during a write"); end

    initial begin
        // Inputs change on falling edges, half a cycle of setup to the rising edge.
        @(posedge CLK); @(posedge CLK);                        // edges 0, 1: reset
        @(negedge CLK);
        if ({WL_EN, PRE_N, WDE, WDE_N, SAE} !== IDLE) begin
            errors++; $display("FAIL  outputs not idle after 2 reset cycles: %b", {WL_EN, PRE_N, WDE, WDE_N, SAE});
        end
        if ((^{AR, AR_N, DR}) === 1'bx) begin
            errors++; $display("FAIL  unknowns after reset: AR %b AR_N %b DR %b", AR, AR_N, DR);
        end
        RST_N = 1'b1;
        @(negedge CLK);                                        // edge 2: idle, CS low
        CS = 1'b1; WE = 1'b1; A = 4'h5; D = 16'ha5c3;           // edge 3 = write E0
        @(negedge CLK);
        A = 4'h9; D = 16'hffff; WE = 1'b0;                     // changes during E1..E3 are ignored
        @(negedge CLK);
        @(negedge CLK);
        @(negedge CLK);                                        // CS still high at E1, E2, E3
        WE = 1'b0; A = 4'hc; D = 16'h0f0f;                     // edge 7 = E4 = read E0
        @(negedge CLK);
        CS = 1'b0; A = 4'h0; D = 16'h0000;
        repeat (6) @(negedge CLK);
        if (errors == 0) $display("PASS  lessflip_ctrl: write at E0 = edge %0d, read at E4 = edge %0d", W, R);
        else             $display("FAIL  lessflip_ctrl: %0d errors", errors);
        $finish;
    end

endmodule

`default_nettype wire
