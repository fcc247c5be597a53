// lessflip_ctrl: access sequencer of the lessflip_sram macro (16 words x 16 bits).
//
// CLK is 200 MHz (5 ns). One access takes four clock cycles, E0..E4:
//
//   E0        F0        E1        E2        E3        E4
//   |‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|____ ... |‾‾‾‾‾‾‾‾‾|____
//   WL_EN  ‾‾‾‾‾‾‾‾‾‾‾‾‾|                                      word line, E0..F0
//   PRE_N  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|                            precharge off, E0..E1
//   WDE    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|   (write)                  write drivers on, E0..E1
//   RDE    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|   (read)                   read enable, E0..E1
//   AR, AR_N ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|                            address rails, E0..E1; both 0 otherwise
//
// The sense amplifiers' enable SAE is not the sequencer's: a replica bitline beside the
// decoder times it from E0 (through WL_EN, the address rails and the decoder, as the selected
// word line), and SAE = RDE and (replica bitline discharged). RDE only lets the replica's
// edge through in a read; it is up just after E0, well before the replica fires, and falls
// at E1 with PRE_N.
//
// CS is sampled on a rising edge only while idle; the accepting edge is E0. Busy
// covers E0..E3, so CS is ignored at E1, E2 and E3 and sampled again at E4 (the
// E3-E4 cycle is idle and leaves the bitlines a full cycle of precharge).
//
// RST_N is active low. It clears WL_EN at once (asynchronously) and every other
// register at the following clock edges (synchronously). Inputs A, D, WE and CS
// are set up to the rising edge of CLK.
//
// Every analog control output leaves a flop or a clock gate through buffers only
// (WL_EN alone has the reset AND between), so the column and row circuits see
// one clean edge per access and no decode glitch. Kit cells are instantiated by
// hand where that matters and marked keep so that synthesis leaves them alone.

`default_nettype none

module lessflip_ctrl (
    input  wire        CLK,    // 200 MHz system clock
    input  wire        RST_N,  // reset, active low
    input  wire        CS,     // chip select, sampled at rising CLK while idle
    input  wire        WE,     // 1 = write, 0 = read; sampled with CS
    input  wire [3:0]  A,      // word address
    input  wire [15:0] D,      // write data
    output wire [3:0]  AR,     // registered address, true rail, E0..E1, else 0
    output wire [3:0]  AR_N,   // registered address, complement rail, E0..E1, else 0
    output wire [15:0] DR,     // registered write data, to the write drivers
    output wire        WL_EN,  // word line enable, E0..F0
    output wire        PRE_N,  // bitline precharge, active low; high (off) E0..E1
    output wire        WDE,    // write driver enable, E0..E1 of a write
    output wire        WDE_N,  // its complement, for the write driver pass gates
    output wire        RDE     // read enable, E0..E1 of a read (to the replica's SAE gate)
);

    // ---------------------------------------------------------------------------
    // Busy counter. cnt = 0 is idle; start loads 1 at E0, it counts 1, 2, 3 and
    // wraps to 0 at E3, so the E3-E4 cycle is idle again.
    // ---------------------------------------------------------------------------
    logic [1:0] cnt;
    wire        idle   = (cnt == 2'd0);
    wire        phase0 = (cnt == 2'd1);          // the E0-E1 cycle
    wire        start  = CS & idle & RST_N;      // this edge is an E0

    always_ff @(posedge CLK) begin
        if (!RST_N)
            cnt <= 2'd0;                         // synchronous reset
        else if (start || !idle)
            cnt <= cnt + 2'd1;                   // 3 + 1 wraps to idle at E3
    end

    // ---------------------------------------------------------------------------
    // Input registers on a gated clock: they load only at E0, and on every edge
    // while reset is low so that they clear synchronously.
    // ---------------------------------------------------------------------------
    wire load = (CS & idle) | ~RST_N;
    wire clk_reg;

    (* keep *)
    sky130_fd_sc_hd__dlclkp_1 u_cg_reg (         // glitch-free gate, latch open while CLK low
        .CLK (CLK),
        .GATE(load),
        .GCLK(clk_reg)
    );

    // The address flops load at E0 and clear at E1, so their gate also opens in the
    // E0-E1 cycle; they stay still from E2 to the next E0.
    wire load_adr = load | phase0;
    wire clk_adr;
    wire [3:0] a_t, a_f;

    (* keep *)
    sky130_fd_sc_hd__dlclkp_1 u_cg_adr (         // glitch-free gate, latch open while CLK low
        .CLK (CLK),
        .GATE(load_adr),
        .GCLK(clk_adr)
    );

    wire [15:0] d_q;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_addr
            // Return-to-zero address, true and complement from two flops on clk_adr:
            // both rails are 0 except from E0 to E1, and at E0 only the rail of the
            // new value rises. The predecoder therefore never sees the previous
            // access's address, whatever the skew between AR and WL_EN or PRE_N.
            (* keep *)
            sky130_fd_sc_hd__dfxtp_1 u_a (       // true rail: A at E0, 0 from E1
                .CLK(clk_adr),
                .D  (A[i] & start),
                .Q  (a_t[i])
            );
            (* keep *)
            sky130_fd_sc_hd__dfxtp_1 u_an (      // complement rail: not A at E0, 0 from E1
                .CLK(clk_adr),
                .D  (~A[i] & start),
                .Q  (a_f[i])
            );
            (* keep *)
            sky130_fd_sc_hd__buf_2 u_ar_buf (    // one predecoder input, short route
                .A(a_t[i]),
                .X(AR[i])
            );
            (* keep *)
            sky130_fd_sc_hd__buf_2 u_arn_buf (   // same load as the true rail
                .A(a_f[i]),
                .X(AR_N[i])
            );
        end
        for (i = 0; i < 16; i = i + 1) begin : g_data
            (* keep *)
            sky130_fd_sc_hd__dfxtp_1 u_d (       // plain flop, data is not timed to the edge
                .CLK(clk_reg),
                .D  (D[i] & RST_N),              // reset: DR = 0
                .Q  (d_q[i])
            );
            (* keep *)
            sky130_fd_sc_hd__buf_4 u_dr_buf (    // one write driver, at the far column 144 um of line (46 fF)
                .A(d_q[i]),
                .X(DR[i])
            );
        end
    endgenerate

    // ---------------------------------------------------------------------------
    // PRE_N: high from E0 to E1. start already carries RST_N, so it clears at the
    // next edge during reset and precharge is on while the macro is held.
    // ---------------------------------------------------------------------------
    wire pre_q;

    (* keep *)
    sky130_fd_sc_hd__dfxtp_1 u_pre_ff (          // one flop: one edge in, one edge out
        .CLK(CLK),
        .D  (start),
        .Q  (pre_q)
    );
    (* keep *)
    sky130_fd_sc_hd__buf_8 u_pre_buf (           // 16 precharge columns
        .A(pre_q),
        .X(PRE_N)
    );

    // ---------------------------------------------------------------------------
    // WDE / WDE_N: high / low from E0 to E1 of a write. One dfxbp gives both rails
    // from the same master latch, so the pass gates open and close together.
    // ---------------------------------------------------------------------------
    wire wde_q, wde_qn;

    (* keep *)
    sky130_fd_sc_hd__dfxbp_1 u_wde_ff (          // Q / Q_N: complementary, skew of one stage
        .CLK(CLK),
        .D  (start & WE),
        .Q  (wde_q),
        .Q_N(wde_qn)
    );
    (* keep *)
    sky130_fd_sc_hd__buf_8 u_wde_buf (           // 16 write drivers
        .A(wde_q),
        .X(WDE)
    );
    (* keep *)
    sky130_fd_sc_hd__buf_8 u_wden_buf (          // 16 write drivers, same load
        .A(wde_qn),
        .X(WDE_N)
    );

    // ---------------------------------------------------------------------------
    // WL_EN: the high phase of CLK at E0, cut out by a clock gate, so it is
    // exactly E0..F0 (2.5 ns at 50 % high time). The AND with RST_N drops the
    // word line at once when reset is asserted.
    // ---------------------------------------------------------------------------
    wire wl_g, wl_r;

    (* keep *)
    sky130_fd_sc_hd__dlclkp_1 u_cg_wl (          // latch closes at E0, GCLK = CLK while it held start
        .CLK (CLK),
        .GATE(start),
        .GCLK(wl_g)
    );
    (* keep *)
    sky130_fd_sc_hd__and2_1 u_wl_rst (           // asynchronous clear, one gate delay
        .A(wl_g),
        .B(RST_N),
        .X(wl_r)
    );
    (* keep *)
    sky130_fd_sc_hd__buf_8 u_wl_buf (            // 16 row drivers (the word line decode enable)
        .A(wl_r),
        .X(WL_EN)
    );

    // ---------------------------------------------------------------------------
    // RDE: high from E0 to E1 of a read, as PRE_N but for reads only. start already
    // carries RST_N, so it clears at the next edge during reset, as PRE_N does.
    // ---------------------------------------------------------------------------
    wire rde_q;

    (* keep *)
    sky130_fd_sc_hd__dfxtp_1 u_rde_ff (          // one flop: one edge in, one edge out
        .CLK(CLK),
        .D  (start & ~WE),
        .Q  (rde_q)
    );
    (* keep *)
    sky130_fd_sc_hd__buf_2 u_rde_buf (           // one NAND2 input of the replica's SAE gate beside
        .A(rde_q),                               // the decoder: about 4 um of gate and 20 fF of line
        .X(RDE)
    );

endmodule

`default_nettype wire
