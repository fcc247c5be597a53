// Reset test of the sequencer lessflip_ctrl (RTL or the synthesised netlist) on the kit's
// functional cell models, zero cell delay.
//
//   iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/logic/reset_tb tests/reset_tb.sv \
//     rtl/lessflip_ctrl.sv $KIT/primitives.v $KIT/sky130_fd_sc_hd.v
//   vvp -n build/logic/reset_tb +inputs=zero      (or +inputs=random +seed=N)
//
// From power-up, every register and latch unknown (Icarus starts every reg, UDP and logic
// unknown), RST_N is low for two rising edges of a running clock (first edge at 5 ns, 50 %
// high time) and rises between the second and third. The other inputs are 0 throughout, or
// random at every edge during reset and, after it, random but for CS, which stays low: no
// access starts. Every output bit (AR 4, AR_N 4, DR 16, WL_EN, PRE_N, WDE, WDE_N, RDE: 29)
// is sampled four times a cycle from just after the second edge (while RST_N is still low)
// to the end of the fourth cycle after RST_N rose: 1 ns and 2 ns after each rising and each
// falling edge, and just before each edge. Each bit that is x or z at a sample counts one; the
// last line is `reset_unknowns = N`, and `reset_tb: ...` before it says how many were sampled.
// The outputs are also counted at 1 ns, before the first edge: if none is unknown there, the
// start was not unknown and the test stops with an error.

`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

    localparam real T = 5.0;                 // 200 MHz, 50 % high time

    logic        CLK = 1'b0, RST_N = 1'b0, CS = 1'b0, WE = 1'b0;
    logic [3:0]  A = 4'h0;
    logic [15:0] D = 16'h0000;
    wire  [3:0]  AR, AR_N;
    wire  [15:0] DR;
    wire         WL_EN, PRE_N, WDE, WDE_N, RDE;

    lessflip_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D),
        .AR(AR), .AR_N(AR_N), .DR(DR), .WL_EN(WL_EN), .PRE_N(PRE_N),
        .WDE(WDE), .WDE_N(WDE_N), .RDE(RDE)
    );

    int     unknowns = 0, samples = 0, shown = 0, power_up;
    bit     random_inputs;
    integer seed = 1;
    string  mode;

    initial begin
        #(T);
        forever begin
            CLK = 1'b1; #(T / 2);
            CLK = 1'b0; #(T / 2);
        end
    end

    function automatic int count_unknown();
        logic [28:0] bits;
        int n;
        bits = {AR, AR_N, DR, WL_EN, PRE_N, WDE, WDE_N, RDE};
        n = 0;
        for (int i = 0; i < 29; i++) if (bits[i] === 1'bx || bits[i] === 1'bz) n++;
        return n;
    endfunction

    task automatic sample(string where);
        int n;
        n = count_unknown();
        samples++;
        unknowns += n;
        if (n > 0 && shown < 20) begin
            shown++;
            $display("UNKNOWN  %0.3f ns  %s: %0d bits; AR AR_N DR WL_EN PRE_N WDE WDE_N RDE: %b %b %h %b %b %b %b %b",
                     $realtime, where, n, AR, AR_N, DR, WL_EN, PRE_N, WDE, WDE_N, RDE);
        end
    endtask

    // Random inputs at each rising edge + 0.5 ns during reset; after it, CS stays low.
    always @(posedge CLK) if (random_inputs) begin
        #0.5;
        if (RST_N !== 1'b1) CS = $random(seed);
        WE = $random(seed);
        A  = $random(seed);
        D  = $random(seed);
    end

    initial begin
        if (!$value$plusargs("inputs=%s", mode)) mode = "zero";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        random_inputs = (mode == "random");
        if (mode != "zero" && mode != "random") begin
            $display("reset_tb: unknown +inputs=%s (zero or random)", mode);
            $finish;
        end
        RST_N = 1'b0;
        // Before the first edge the registers are still as they powered up: unknown. If none
        // of the outputs is, the test would start from a known state and prove nothing.
        #1.0 power_up = count_unknown();
        if (power_up == 0) $fatal(1, "reset_tb: no output unknown at power-up; the test needs an unknown start");
        @(posedge CLK); @(posedge CLK);                    // two edges with RST_N low
        #1.0 sample("reset, high phase after the second edge");
        #1.0 sample("reset, high phase after the second edge");
        @(negedge CLK);
        #1.0 sample("reset, low phase after the second edge");
        #1.0 sample("reset, low phase after the second edge");
        #0.2 RST_N = 1'b1;                                 // 0.3 ns before the third edge
        CS = 1'b0;
        #0.2 sample("just before the third edge, RST_N high");
        repeat (4) begin
            @(posedge CLK);
            #1.0 sample("after reset, high phase");
            #1.0 sample("after reset, high phase");
            @(negedge CLK);
            #1.0 sample("after reset, low phase");
            #1.0 sample("after reset, low phase");
            #0.4 sample("after reset, just before the rising edge");
        end
        $display("reset_tb: inputs %s; %0d output bits unknown at power-up, before the first edge; %0d samples of 29 output bits after",
                 mode, power_up, samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

`default_nettype wire
