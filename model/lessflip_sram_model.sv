// lessflip_sram_model: timed model of the lessflip_sram macro (16 words x 16 bits).
//
// The sequencer is the real one, rtl/lessflip_ctrl.sv (or its synthesised netlist, which has
// the same module name and ports), on the kit's functional cell models with zero cell delay:
//
//   iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= model/lessflip_sram_model.sv rtl/lessflip_ctrl.sv \
//     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
//     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
//
// (the kit's functional models delay nothing but their flip-flops and some latches, by
// `UNIT_DELAY`, in their own `timescale 1ns: =#1 would move every flop output 1 ns after its
// edge; empty, the sequencer's outputs move at the clock edges.)
// The analog part, the array, decoder and columns, is modelled here from the sequencer's
// outputs, and every delay of the macro is one of the five parameters below.
//
// Read access. The sense amplifiers' enable SAE is the macro's, not the sequencer's: a replica
// bitline beside the decoder, whose word line rises from E0 through WL_EN, the address rails
// and the decoder, and SAE = RDE and (replica bitline discharged). Here SAE rises T_E0_SAE
// after E0, the rising edge of CLK that starts a read (RDE high), and falls when RDE or PRE_N
// falls (E1). A bit of Q that changes does so at
//
//   t_Q = t_E0 + T_E0_SAE + max(T_SAE_DEC, T_SAE_EN) + T_Q_RISE   (Q rising)
//                                                    + T_Q_FALL   (Q falling)
//
// so the access time from E0 is
//
//   t_access = T_E0_SAE + max(T_SAE_DEC, T_SAE_EN) + T_Q_RISE or T_Q_FALL
//
// whatever the clock's high time. With the defaults: 2.55 ns. A bit going to unknown takes
// the shorter of T_Q_RISE and T_Q_FALL. Bits that do not change do not move. T_E0_SAE must be
// shorter than the period: PRE_N falls at E1 and precharges the replica, and a read whose
// replica has not fired by then senses nothing.
//
// Behaviour:
//   - The store is 16 x 16 bits, unknown at power-up.
//   - A word is selected while WL_EN and PRE_N are high (the predecoder's enable) and each
//     address bit's true rail AR or complement rail AR_N is high; both rails are 0 outside
//     E0..E1. A rail or enable that is unknown selects a word unknown.
//   - The write drivers are on with WDE high and WDE_N low, off with the opposite, and
//     unknown otherwise. When a selected word's line falls with the drivers on, the word takes
//     DR. If it falls with RST_N low (a write cut by reset), or the drivers went off or unknown
//     while the line was up, or the selection was unknown in a write, the word is unknown:
//     whether the cells flipped is not known.
//   - A read leaves its word as it was; the bitlines carry it while its word line is up and
//     from the word line's fall until PRE_N falls. With no word selected, a word line cut by
//     reset or precharge on, the sense amplifier has no differential and decides unknown; with
//     two words, it decides unknown in the bits where they differ.
//   - The replica bitline discharges T_E0_SAE after WL_EN rises at E0 (in every access) and is
//     precharged while PRE_N is low; unknown while PRE_N is. SAE is RDE and the replica
//     discharged. RDE holds to E1 in a read that reset cuts, so SAE still rises: if the word
//     line was cut before, on bitlines with no differential, and Q goes unknown.
//   - Q changes only after SAE rises (the latch decides, the clocked first Q inverter opens);
//     it holds through writes, idle cycles and reset, and is unknown until the first read.
//     An unknown SAE makes Q unknown, and so does an unknown RDE once the replica fires.
//   - Q is scheduled by nonblocking assignments with intra-assignment delays, which are
//     transport delays: a change still pending when the next read is sensed is kept.

`timescale 1ns / 1ps
`default_nettype none

module lessflip_sram_model #(
    parameter real T_E0_SAE  = 2.0,   // CLK rising edge (E0) at the macro's pin to SAE at VDD/2 at the
                                      // sense amplifiers: the sequencer's WL_EN and address path, the
                                      // decoder, the replica bitline and the SAE driver
    parameter real T_SAE_DEC = 0.15,  // SAE at VDD/2 to the latch decision (latch nodes VDD/2 apart)
    parameter real T_SAE_EN  = 0.35,  // SAE at VDD/2 to the opening of the Q enable window (the clocked
                                      // first Q inverter's enable at VDD/2)
    parameter real T_Q_RISE  = 0.20,  // later of decision and window opening to Q at VDD/2, 10 fF, Q rising
    parameter real T_Q_FALL  = 0.20   // the same, Q falling
) (
    input  wire        CLK,    // 200 MHz system clock
    input  wire        RST_N,  // reset of the sequencer, active low
    input  wire        CS,     // chip select, sampled at rising CLK while idle
    input  wire        WE,     // 1 = write, 0 = read; sampled with CS
    input  wire [3:0]  A,      // word address
    input  wire [15:0] D,      // write data
    output logic [15:0] Q      // read data, held between reads
);

    // -------------------------------------------------------------------------------------------
    // The sequencer that ships.
    // -------------------------------------------------------------------------------------------
    wire [3:0]  AR, AR_N;
    wire [15:0] DR;
    wire        WL_EN, PRE_N, WDE, WDE_N, RDE;

    lessflip_ctrl u_ctrl (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D),
        .AR(AR), .AR_N(AR_N), .DR(DR), .WL_EN(WL_EN), .PRE_N(PRE_N),
        .WDE(WDE), .WDE_N(WDE_N), .RDE(RDE)
    );

    // Delay from SAE rising (T_E0_SAE after E0) to Q at VDD/2, by the value Q takes.
    localparam real T_SENSE = (T_SAE_DEC > T_SAE_EN) ? T_SAE_DEC : T_SAE_EN;
    localparam real T_RISE  = T_SENSE + T_Q_RISE;
    localparam real T_FALL  = T_SENSE + T_Q_FALL;
    localparam real T_TO_X  = T_SENSE + ((T_Q_RISE < T_Q_FALL) ? T_Q_RISE : T_Q_FALL);

    // -------------------------------------------------------------------------------------------
    // Array and decoder.
    // -------------------------------------------------------------------------------------------
    logic [15:0] mem [0:15];          // the words; unknown at power-up
    logic [15:0] sel_prev = '0;       // word lines at the last event (all low before any access)
    logic [15:0] wde_seen = '0;       // the write drivers were on while this word line was up
    logic [15:0] wde_lost = '0;       // ... and then went off, or were unknown, before it fell
    logic [15:0] bl_hold;             // what the bitlines carry after a read's word line fell
    logic [15:0] q_next;              // the last value scheduled on Q, bit by bit

    initial begin
        for (int w = 0; w < 16; w++) mem[w] = 'x;
        bl_hold = 'x;
        q_next  = 'x;
        Q       = 'x;
    end

    // Word line of word w: the enable, and the rail of each address bit that w has.
    function automatic logic wordline(int w);
        logic s;
        s = WL_EN & PRE_N;
        for (int i = 0; i < 4; i++) s = s & (w[i] ? AR[i] : AR_N[i]);
        return s;
    endfunction

    // The write drivers, tristate inverters on WDE and WDE_N: on (1) with WDE high and WDE_N
    // low, off (0) with the opposite, unknown otherwise (one half of each driver on).
    function automatic logic drivers();
        if (WDE === 1'b1 && WDE_N === 1'b0) return 1'b1;
        if (WDE === 1'b0 && WDE_N === 1'b1) return 1'b0;
        return 1'bx;
    endfunction

    // The data on the bitlines of the words that sel selects. Two cells of different data on
    // one column pull both bitlines down; no word leaves them precharged: no decision either
    // way. A word line that is unknown leaves every bit unknown.
    function automatic logic [15:0] read_words(logic [15:0] sel);
        logic [15:0] r;
        bit          empty;
        empty = 1'b1;
        r = 'x;
        for (int w = 0; w < 16; w++) begin
            if (sel[w] !== 1'b0 && sel[w] !== 1'b1) return 'x;
            if (sel[w] === 1'b1) begin
                if (empty) r = mem[w];
                else for (int i = 0; i < 16; i++) if (r[i] !== mem[w][i]) r[i] = 1'bx;
                empty = 1'b0;
            end
        end
        return r;
    endfunction

    // The decoder and the array at the end of a time step, on settled values (below).
    task automatic decode();
        logic [15:0] sel;
        logic        wd;
        wd = drivers();
        for (int w = 0; w < 16; w++) sel[w] = wordline(w);
        for (int w = 0; w < 16; w++) begin
            if (sel_prev[w] === 1'b0 && sel[w] === 1'b1) begin
                // The word line rose.
                wde_seen[w] = (wd === 1'b1);
                wde_lost[w] = (wd === 1'bx);
            end else if (sel_prev[w] === 1'b1 && sel[w] === 1'b1) begin
                // The word line is up.
                if (wd === 1'b1)        wde_seen[w] = 1'b1;
                else if (wde_seen[w])   wde_lost[w] = 1'b1;
                if (wd === 1'bx)        wde_lost[w] = 1'b1;
            end else if (sel_prev[w] === 1'b1 && sel[w] === 1'b0) begin
                // The word line fell: a write ends, or a read leaves its word on the bitlines.
                if (wde_seen[w] && !wde_lost[w] && wd === 1'b1 && RST_N === 1'b1)
                    mem[w] = DR;                               // a write
                else if (wde_seen[w] || wde_lost[w] || wd !== 1'b0)
                    mem[w] = 'x;                               // a write cut, or its drivers lost
                else
                    bl_hold = (RST_N === 1'b1) ? read_words(sel_prev) : 16'bx;   // a read
            end else if (sel_prev[w] !== sel[w]) begin
                // The word line went to or from unknown: the cells may have been written.
                if (wd !== 1'b0 || wde_seen[w]) mem[w] = 'x;
                if (wd === 1'b1) wde_seen[w] = 1'b1;
                bl_hold = 'x;
            end
        end
        if (PRE_N !== 1'b1) bl_hold = 'x;      // precharge restores both bitlines
        sel_prev = sel;
    endtask

    // The bitlines as the sense amplifier sees them when it fires.
    function automatic logic [15:0] bitlines();
        if (PRE_N !== 1'b1)     return 'x;          // precharge on (or unknown): no differential
        if (drivers() === 1'b1) return DR;          // write drivers on
        if (drivers() !== 1'b0) return 'x;
        if (sel_prev !== '0)    return read_words(sel_prev);   // a word line is still up
        return bl_hold;
    endfunction

    // -------------------------------------------------------------------------------------------
    // The replica bitline and SAE.
    // -------------------------------------------------------------------------------------------
    logic wl_rep;                      // WL_EN, T_E0_SAE later: the replica reaches its threshold
    logic wl_rep_prev;                 // wl_rep when last taken
    logic rep_fired;                   // the replica bitline has discharged
    logic SAE;                         // RDE and rep_fired, at the sense amplifiers

    // Transport delay: each edge of WL_EN is kept, the word line pulse (t_high) being shorter
    // than T_E0_SAE or not, and one that reset cuts short still starts the replica.
    always @(WL_EN) wl_rep <= #(T_E0_SAE) WL_EN;

    task automatic replica();
        if (PRE_N === 1'b0)
            rep_fired = 1'b0;                          // precharged
        else if (PRE_N !== 1'b1)
            rep_fired = 1'bx;
        else if (wl_rep !== wl_rep_prev && wl_rep !== 1'b0)
            rep_fired = (wl_rep === 1'b1 && wl_rep_prev === 1'b0) ? 1'b1 : 1'bx;
        wl_rep_prev = wl_rep;
    endtask

    // -------------------------------------------------------------------------------------------
    // Sense amplifier and Q.
    // -------------------------------------------------------------------------------------------
    task automatic sense();
        logic [15:0] v;
        if (SAE === 1'b1)       v = bitlines();   // rose: the latch decides
        else if (SAE === 1'b0)  v = q_next;       // fell: Q keeps its value
        else                    v = 'x;           // unknown: it may have fired
        for (int b = 0; b < 16; b++) begin
            if (v[b] !== q_next[b]) begin
                case (v[b])
                    1'b1:    Q[b] <= #(T_RISE) 1'b1;
                    1'b0:    Q[b] <= #(T_FALL) 1'b0;
                    default: Q[b] <= #(T_TO_X) 1'bx;
                endcase
                q_next[b] = v[b];
            end
        end
    endtask

    // -------------------------------------------------------------------------------------------
    // The sequencer's outputs move at a clock edge in one time step, one after another in the
    // simulator's order (PRE_N, RDE and the rails rise together at E0; WDE and WDE_N cross).
    // The analog part takes them once that step has settled: a nonblocking toggle of `step`
    // wakes it after every output of the step has its new value. Zero-width steps between them
    // are not seen.
    // -------------------------------------------------------------------------------------------
    logic step = 1'b0;
    logic sae_prev;                    // SAE when last taken (unknown at power-up, as SAE)
    always @(WL_EN or PRE_N or AR or AR_N or WDE or WDE_N or DR or RST_N or RDE or wl_rep)
        step <= ~step;
    always @(step) begin : settled
        decode();
        replica();
        SAE = RDE & rep_fired;
        if (SAE !== sae_prev) begin
            sense();
            sae_prev = SAE;
        end
    end

endmodule

`default_nettype wire
