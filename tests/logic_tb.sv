// Self-checking bench of the lessflip_sram macro's logic, around its timed model.
//
//   iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/logic/logic_tb tests/logic_tb.sv \
//     model/lessflip_sram_model.sv rtl/lessflip_ctrl.sv $KIT/primitives.v $KIT/sky130_fd_sc_hd.v
//   vvp -n build/logic/logic_tb +high_pct=50 +seed=1
//
// (or build/ctrl/lessflip_ctrl.v, the synthesised netlist, in place of the RTL; benches/logic.py
// runs both at 50, 45 and 55 % high time.) The clock is 200 MHz; RST_N is held low for the
// first two edges (three at 45 and 55 %). A reference kept here, written from the access
// sequence and not from the RTL, says which edges start an access (CS at a rising edge while
// idle; busy from E0 to E3), what each word holds and what each read gives. Checked:
//
//   - the sequencer's outputs at the middle of every high and low phase: WL_EN E0..F0, PRE_N
//     and the address rails E0..E1 (rails both 0 otherwise), WDE E0..E1 of a write, WDE_N its
//     complement, RDE E0..E1 of a read (in both phases, in a read that reset cuts too), DR the
//     data of the last access, 0 after reset; RST_N drops WL_EN at once and the rest, RDE
//     with PRE_N, at the next edge;
//   - every read: Q at E1 against the reference memory; a read whose word line reset cut
//     before the model's SAE (T_E0_SAE after E0) gives Q unknown: SAE still rises (RDE holds
//     to E1) on bitlines with no differential;
//   - every change of every bit of Q: at the time the model's equation gives from E0 and the
//     new value (and a change that comes at no such time is counted), and, for the model with
//     the default delays, only between SAE and E1 of a read; never during a write, idle or
//     E0..SAE;
//   - Q's value at the middle of every phase: what the last read gave, unknown before any;
//   - a second model with delays longer than an access (parameter override): each read's Q
//     change, sensed while the previous read's is still pending, at its own time. Its SAE
//     comes after F0 (the word line down, the bitlines holding the word), the default model's
//     before F0 (the word line still up).
//
// Stimulus: a read of an unwritten word; every word written and read; all 0, all 1, 0 and 1
// in alternate words, checkerboard and its inverse, read so that every bit changes at each
// read; back-to-back accesses with CS held high (the accepting edges E0, E4, E8, ...) and
// reads right after reads; RST_N inside a write and inside a read, before and after F0 (the
// word a write cut before F0 is unknown until written again; every other word is intact; a
// read cut before SAE makes Q unknown, one cut after SAE completes); then seeded random
// accesses to a fixed count,
// inputs changing at random times between edges, with random resets of three or four edges
// (the inputs, CS too, stay random during them).
// Every failed check is counted; the last line is `failures = N`.

`timescale 1ns / 1ps
`default_nettype none

// -----------------------------------------------------------------------------------------------
// Checker of one model's Q: every bit change at its predicted time, and the value held.
// -----------------------------------------------------------------------------------------------
module q_check #(
    parameter real T_E0_SAE  = 2.0,
    parameter real T_SAE_DEC = 0.15,
    parameter real T_SAE_EN  = 0.35,
    parameter real T_Q_RISE  = 0.20,
    parameter real T_Q_FALL  = 0.20,
    parameter string NAME    = "model"
) (
    input wire [15:0] Q
);
    localparam int DEPTH = 8;                 // pending changes a bit can have
    localparam real T_SENSE = T_E0_SAE + ((T_SAE_DEC > T_SAE_EN) ? T_SAE_DEC : T_SAE_EN);

    int failures = 0;
    int changes  = 0;                         // bit changes seen at their time with their value
    int overlapped = 0;                       // reads sensed while an earlier change was pending
    int shown    = 0;

    longint     exp_t [16][DEPTH];            // predicted change time, ps
    logic       exp_v [16][DEPTH];            // predicted value
    int         head [16], count [16];
    logic [15:0] hold  = 'x;                  // the value each bit must hold now
    logic [15:0] sched = 'x;                  // the value of its last predicted change
    logic [15:0] seen  = 'x;                  // Q at the last event

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);      // a real converts to the nearest integer
    endfunction

    task automatic fail(string what);
        failures++;
        if (shown < 40) begin
            shown++;
            $display("FAIL  %0.3f ns  %s: %s", $realtime, NAME, what);
        end
    endtask

    initial for (int b = 0; b < 16; b++) begin head[b] = 0; count[b] = 0; end

    // A read started at t_e0 and sensed (the model's SAE, T_E0_SAE later) that gives v.
    task automatic expect_read(input logic [15:0] v, input longint t_e0_ps);
        bit pending;
        pending = 1'b0;
        for (int b = 0; b < 16; b++) if (count[b] > 0) pending = 1'b1;
        if (pending) overlapped++;
        for (int b = 0; b < 16; b++) begin
            if (v[b] !== sched[b]) begin
                real d;
                if (v[b] === 1'b1)      d = T_SENSE + T_Q_RISE;
                else if (v[b] === 1'b0) d = T_SENSE + T_Q_FALL;
                else                    d = T_SENSE + ((T_Q_RISE < T_Q_FALL) ? T_Q_RISE : T_Q_FALL);
                if (count[b] == DEPTH) fail($sformatf("bit %0d: more than %0d changes pending", b, DEPTH));
                else begin
                    exp_t[b][(head[b] + count[b]) % DEPTH] = t_e0_ps + longint'(d * 1000.0);
                    exp_v[b][(head[b] + count[b]) % DEPTH] = v[b];
                    count[b]++;
                end
                sched[b] = v[b];
            end
        end
    endtask

    // Every change of a bit must be the next one predicted for it, at its time (1 ps).
    always @(Q) begin
        for (int b = 0; b < 16; b++) begin
            if (Q[b] !== seen[b]) begin
                longint t, dt;
                t = now_ps();
                if (count[b] > 0) dt = t - exp_t[b][head[b]];
                if (count[b] > 0 && dt <= 1 && dt >= -1 && Q[b] === exp_v[b][head[b]]) begin
                    hold[b] = Q[b];
                    head[b] = (head[b] + 1) % DEPTH;
                    count[b]--;
                    changes++;
                end else if (count[b] > 0)
                    fail($sformatf("Q[%0d] went %b -> %b; next predicted: %b at %0d ps",
                                   b, seen[b], Q[b], exp_v[b][head[b]], exp_t[b][head[b]]));
                else
                    fail($sformatf("Q[%0d] went %b -> %b with no read to change it", b, seen[b], Q[b]));
            end
        end
        seen = Q;
    end

    // Q holds its last value: a predicted change that is overdue fails, once.
    task automatic check_hold();
        longint t;
        t = now_ps();
        for (int b = 0; b < 16; b++) begin
            while (count[b] > 0 && exp_t[b][head[b]] < t - 1) begin
                fail($sformatf("Q[%0d]: predicted change to %b at %0d ps did not come",
                               b, exp_v[b][head[b]], exp_t[b][head[b]]));
                hold[b] = exp_v[b][head[b]];
                head[b] = (head[b] + 1) % DEPTH;
                count[b]--;
            end
            if (count[b] > 0 && exp_t[b][head[b]] <= t + 1) continue;   // changing now
            if (Q[b] !== hold[b])
                fail($sformatf("Q[%0d] is %b, holds %b since the last read", b, Q[b], hold[b]));
        end
    endtask

    task automatic check_done();
        check_hold();
        for (int b = 0; b < 16; b++)
            if (count[b] > 0) fail($sformatf("Q[%0d]: %0d predicted changes still pending at the end", b, count[b]));
    endtask
endmodule

// -----------------------------------------------------------------------------------------------
// The bench.
// -----------------------------------------------------------------------------------------------
module logic_tb;

    localparam real T = 5.0;                  // 200 MHz
    localparam int  N_RANDOM = 3000;          // random accesses accepted
    localparam int  MAX_RANDOM_CYCLES = 40000;   // the random part ends here if it has not

    // The second model: every delay longer, the rising and falling ones unequal, the decision
    // later than the window (the default has the window later). SAE 4.10 ns after E0, after F0
    // at every high time run (the default's, 2.0 ns, is before it), and Q 21.3 to 22.7 ns after
    // SAE: each read's change comes after the next read, 20 ns later, has been sensed.
    localparam real S_E0_SAE = 4.10,  S_SAE_DEC = 18.60, S_SAE_EN = 15.05,
                    S_Q_RISE = 4.13,  S_Q_FALL  = 2.71;

    real H;                                   // high time, ns
    int  high_pct = 50;
    int  seed     = 1;

    logic        CLK = 1'b0, RST_N = 1'b0, CS = 1'b0, WE = 1'b0;
    logic [3:0]  A = 4'h0;
    logic [15:0] D = 16'h0000;
    wire  [15:0] Q, Q_SLOW;

    lessflip_sram_model dut (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .Q(Q)
    );
    lessflip_sram_model #(
        .T_E0_SAE(S_E0_SAE), .T_SAE_DEC(S_SAE_DEC), .T_SAE_EN(S_SAE_EN),
        .T_Q_RISE(S_Q_RISE), .T_Q_FALL(S_Q_FALL)
    ) slow (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .Q(Q_SLOW)
    );

    q_check #(.NAME("model")) chk (.Q(Q));
    q_check #(.T_E0_SAE(S_E0_SAE), .T_SAE_DEC(S_SAE_DEC), .T_SAE_EN(S_SAE_EN),
              .T_Q_RISE(S_Q_RISE), .T_Q_FALL(S_Q_FALL), .NAME("slow model")) chk_slow (.Q(Q_SLOW));

    // -------------------------------------------------------------------------------------------
    // Counting.
    // -------------------------------------------------------------------------------------------
    int failures = 0, shown = 0;
    int n_accesses = 0, n_reads_checked = 0, n_writes = 0, n_ctl_samples = 0, n_resets = 0;
    int n_cut_writes = 0, n_cut_reads = 0, cycles = 0;

    task automatic fail(string what);
        failures++;
        if (shown < 40) begin
            shown++;
            $display("FAIL  %0.3f ns  cycle %0d: %s", $realtime, cycles, what);
        end
    endtask

    // -------------------------------------------------------------------------------------------
    // Clock: first rising edge at 5 ns.
    // -------------------------------------------------------------------------------------------
    initial begin
        #(T);                                 // H is set by then (stimulus, at 0)
        forever begin
            CLK = 1'b1; #(H);
            CLK = 1'b0; #(T - H);
        end
    end

    integer rnd_state;
    function automatic int rnd(int n);        // 0 .. n-1, from the fixed seed
        return $unsigned($random(rnd_state)) % n;
    endfunction

    // An offset after a rising edge, in ns, at least 60 ps from both edges, from the middles
    // of the phases, where the checks sample, and from the default model's SAE (a reset there
    // would cut its word line at the time it senses).
    function automatic real safe_offset(real lo, real hi);
        real o;
        for (int k = 0; k < 1000; k++) begin
            o = lo + (hi - lo) * rnd(10000) / 10000.0;
            o = $rtoi(o * 1000.0) / 1000.0;
            if (o > 0.06 && o < T - 0.06 && (o - H > 0.06 || H - o > 0.06)
                && (o - H / 2 > 0.06 || H / 2 - o > 0.06)
                && (o - (H + T) / 2 > 0.06 || (H + T) / 2 - o > 0.06)
                && (o - chk.T_E0_SAE > 0.06 || chk.T_E0_SAE - o > 0.06))
                return o;
        end
        return H + 0.3 * (T - H);
    endfunction

    // -------------------------------------------------------------------------------------------
    // Reference: the access sequence, from the specification, and the words.
    // -------------------------------------------------------------------------------------------
    logic [15:0] ref_mem [0:15];
    int          ref_cnt = 0;                 // 0 idle; 1, 2, 3 after E0, E1, E2
    int          ph = 0;                      // 1: E0..F0; 2: F0..E1 of the access; else 0
    bit          acc_we, acc_cut, acc_sae;
    logic [3:0]  acc_a;
    logic [15:0] acc_d, acc_q, dr_exp = 'x;
    bit          q_window = 1'b0;             // between the default model's SAE and E1 of a read
    int          intend = -1;                 // directed: 1 this edge must be an E0, 0 must not
    longint      t_e0_ps;
    event        read_e0;                     // E0 of a read
    bit          checking = 1'b0;             // controls are judged from the second reset edge

    initial for (int w = 0; w < 16; w++) ref_mem[w] = 'x;

    always @(posedge CLK) begin : reference
        bit accept;
        cycles++;
        // E1 of a read: Q against the reference.
        if (ph == 2 && !acc_we && acc_sae) begin
            n_reads_checked++;
            if (Q !== acc_q) fail($sformatf("read of word %0d gave Q = %h, reference %h", acc_a, Q, acc_q));
        end
        q_window = 1'b0;
        ph = 0;
        accept = (RST_N === 1'b1) && (ref_cnt == 0) && (CS === 1'b1);
        if (intend == 1 && !accept) fail("this edge was to start an access and did not");
        if (intend == 0 && accept)  fail("this edge started an access that was not planned");
        if (RST_N !== 1'b1) begin
            ref_cnt = 0;
            dr_exp  = 16'h0000;
        end else if (accept) begin
            ref_cnt = 1;
            ph = 1;
            acc_we = WE; acc_a = A; acc_d = D; acc_cut = 1'b0; acc_sae = 1'b0;
            dr_exp = D;
            n_accesses++;
            if (WE) n_writes++;
            else begin
                t_e0_ps = longint'($realtime * 1000.0);
                -> read_e0;
            end
        end else if (ref_cnt != 0)
            ref_cnt = (ref_cnt + 1) % 4;
    end

    always @(negedge CLK) begin : reference_f0
        if (ph == 1) begin
            ph = 2;
            if (!acc_cut && acc_we) ref_mem[acc_a] = acc_d;   // written as the word line falls
        end
    end

    // Each model senses a read T_E0_SAE after its E0 (the next read is 20 ns later): the word,
    // or nothing known if reset cut the word line before (acc_cut is only set before F0).
    always @(read_e0) begin : sensed_default
        longint t0;
        t0 = t_e0_ps;
        #(chk.T_E0_SAE);
        acc_sae = 1'b1;
        acc_q = acc_cut ? 16'hxxxx : ref_mem[acc_a];
        chk.expect_read(acc_q, t0);
        q_window = 1'b1;
    end
    always @(read_e0) begin : sensed_slow
        longint t0;
        t0 = t_e0_ps;
        #(chk_slow.T_E0_SAE);
        chk_slow.expect_read(acc_cut ? 16'hxxxx : ref_mem[acc_a], t0);
    end

    // RST_N low while the word line is up: a write leaves its word unknown; a read senses
    // nothing known if its SAE comes later.
    always @(negedge RST_N) begin
        n_resets++;
        if (ph == 1) begin
            acc_cut = 1'b1;
            if (acc_we) begin
                ref_mem[acc_a] = 'x;
                n_cut_writes++;
            end else
                n_cut_reads++;
        end
    end

    // Q of the model with the default delays moves only between SAE and E1 of a read.
    always @(Q) if (!q_window && $time > 0)
        fail($sformatf("Q changed to %h outside a read's SAE..E1 (a write, idle, E0..SAE or reset)", Q));

    // -------------------------------------------------------------------------------------------
    // The sequencer's outputs, in the middle of each phase.
    // -------------------------------------------------------------------------------------------
    task automatic check_controls(bit high);
        logic [4:0]  ctl_exp;                     // {WL_EN, PRE_N, WDE, WDE_N, RDE}
        logic [3:0]  ar_exp, arn_exp;
        if (ph == 0) begin
            ctl_exp = 5'b0_0_0_1_0;
            ar_exp = 4'h0; arn_exp = 4'h0;
        end else begin
            ctl_exp = {high && (RST_N === 1'b1), 1'b1, acc_we, !acc_we, !acc_we};
            ar_exp = acc_a; arn_exp = ~acc_a;
        end
        n_ctl_samples++;
        if ({dut.WL_EN, dut.PRE_N, dut.WDE, dut.WDE_N, dut.RDE} !== ctl_exp)
            fail($sformatf("%s phase: {WL_EN PRE_N WDE WDE_N RDE} = %b, expected %b",
                           high ? "high" : "low", {dut.WL_EN, dut.PRE_N, dut.WDE, dut.WDE_N, dut.RDE}, ctl_exp));
        if (dut.AR !== ar_exp || dut.AR_N !== arn_exp)
            fail($sformatf("AR %b AR_N %b, expected %b %b", dut.AR, dut.AR_N, ar_exp, arn_exp));
        if (dut.DR !== dr_exp)
            fail($sformatf("DR %h, expected %h", dut.DR, dr_exp));
    endtask

    always @(posedge CLK) begin
        #(H / 2);
        if (checking) begin check_controls(1'b1); chk.check_hold(); chk_slow.check_hold(); end
        #(H / 2 + (T - H) / 2);
        if (checking) begin check_controls(1'b0); chk.check_hold(); chk_slow.check_hold(); end
    end

    // -------------------------------------------------------------------------------------------
    // Stimulus. drive() waits for the next rising edge and sets the inputs a little later, for
    // the edge after; the offset is random (between edges, hold and set-up included) unless
    // the caller gives one.
    // -------------------------------------------------------------------------------------------
    task automatic drive(bit cs, bit we, logic [3:0] a, logic [15:0] d, int want = -1);
        @(posedge CLK);
        #(safe_offset(0.1, T - 0.1));
        CS = cs; WE = we; A = a; D = d;
        intend = want;
    endtask

    // One access, then three edges with CS low (or held high, back to back).
    task automatic access(bit we, logic [3:0] a, logic [15:0] d, bit cs_held = 1'b0);
        drive(1'b1, we, a, d, 1);
        repeat (3) drive(cs_held, rnd(2), rnd(16), rnd(65536), 0);
    endtask
    task automatic wr(logic [3:0] a, logic [15:0] d, bit cs_held = 1'b0); access(1'b1, a, d, cs_held); endtask
    task automatic rd(logic [3:0] a, bit cs_held = 1'b0); access(1'b0, a, 16'h0000, cs_held); endtask
    task automatic idle(int n); repeat (n) drive(1'b0, rnd(2), rnd(16), rnd(65536), 0); endtask

    // RST_N low at `at` ns after the next rising edge, for `edges` edges, up again between
    // edges; no access is planned meanwhile, and CS is low when RST_N rises.
    task automatic reset_at(real at, int edges);
        @(posedge CLK);
        #(at);
        RST_N = 1'b0;
        CS = 1'b0;
        intend = 0;
        repeat (edges) @(posedge CLK);
        #(safe_offset(0.1, T - 0.1));
        RST_N = 1'b1;
    endtask

    // An access that RST_N cuts at `at` ns after its E0.
    task automatic access_cut(bit we, logic [3:0] a, logic [15:0] d, real at);
        drive(1'b1, we, a, d, 1);
        reset_at(at, 2);
        intend = 0;
    endtask

    function automatic logic [15:0] pattern(int w);   // distinct in every word and nibble
        return {~w[3:0], w[3:0], ~w[3:0], w[3:0]} ^ 16'h0360;
    endfunction

    initial begin : stimulus
        bit [15:0] d;
        int c0, n0;
        if (!$value$plusargs("high_pct=%d", high_pct)) high_pct = 50;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        H = T * high_pct / 100.0;
        rnd_state = seed;
        $display("logic_tb: high time %0d %% (%0.3f ns of 5 ns), seed %0d", high_pct, H, seed);
        // Power-up, every register unknown; RST_N low for two edges (three at 45 and 55 %).
        RST_N = 1'b0;
        repeat ((high_pct == 50) ? 2 : 3) @(posedge CLK);
        #(H / 4);
        checking = 1'b1;
        #(H / 4 + (T - H) / 2 + 0.4);
        RST_N = 1'b1;
        idle(2);

        // Q is unknown until the first read; a word never written reads unknown.
        rd(4'd3);
        // Every word, written then read.
        for (int w = 0; w < 16; w++) wr(w, pattern(w));
        for (int w = 0; w < 16; w++) rd(w);
        // All 0, then all 1: the first read of each changes every bit.
        for (int w = 15; w >= 0; w--) wr(w, 16'h0000);
        for (int w = 0; w < 16; w++) rd(w);
        for (int w = 0; w < 16; w++) wr(w, 16'hffff);
        for (int w = 15; w >= 0; w--) rd(w);
        // 0 and 1 in alternate words, checkerboard and its inverse: each read flips every bit.
        for (int w = 0; w < 16; w++) wr(w, w[0] ? 16'hffff : 16'h0000);
        for (int w = 0; w < 16; w++) rd(w);
        for (int w = 0; w < 16; w++) wr(w, w[0] ? 16'haaaa : 16'h5555);
        for (int w = 0; w < 16; w++) rd(w);
        for (int w = 0; w < 16; w++) wr(w, w[0] ? 16'h5555 : 16'haaaa);
        for (int w = 15; w >= 0; w--) rd(w);

        // Back to back, CS held high: the accepting edges are E0, E4, E8, ...
        for (int w = 0; w < 16; w++) begin
            wr(w, pattern(w) ^ 16'hffff, 1'b1);
            rd(w, 1'b1);
        end
        for (int k = 0; k < 16; k++) rd(k[0] ? 4'd9 : 4'd6, 1'b1);   // opposite data, read after read
        for (int k = 0; k < 8; k++) rd(k, 1'b1);
        idle(1);

        // RST_N inside a write, before F0 (word line up): that word is unknown, the rest intact.
        for (int w = 0; w < 16; w++) wr(w, pattern(w));
        access_cut(1'b1, 4'd9, 16'h1234, H / 2 - 0.3);
        idle(1);
        for (int w = 0; w < 16; w++) rd(w);
        wr(4'd9, 16'hedcb);
        rd(4'd9);
        // ... and after F0 (word line down, WDE still high): the write is done.
        access_cut(1'b1, 4'd5, 16'h0ff0, H + (T - H) / 4);
        idle(1);
        for (int w = 0; w < 16; w++) rd(w);
        // RST_N inside a read before both models' SAE: SAE still rises, Q goes unknown; between
        // the default model's SAE and F0: that one completes, the slow one (SAE after F0) does
        // not; after F0: both complete.
        rd(4'd2);
        wr(4'd7, ~pattern(2));
        access_cut(1'b0, 4'd7, 16'h0000, H / 2 + 0.2);
        idle(1);
        rd(4'd7);
        access_cut(1'b0, 4'd2, 16'h0000, (chk.T_E0_SAE + H) / 2);
        idle(1);
        rd(4'd7);
        access_cut(1'b0, 4'd2, 16'h0000, H + (T - H) / 4);
        idle(2);
        rd(4'd7);
        // RST_N while idle, then CS already high as it rises: the first edge after is an E0.
        reset_at(safe_offset(0.1, T - 0.1), 3);
        CS = 1'b1; WE = 1'b0; A = 4'd2; D = 16'h0000; intend = -1;
        repeat (3) drive(1'b0, 1'b0, 4'd0, 16'h0000, -1);
        idle(2);

        // Seeded random accesses.
        c0 = cycles; n0 = n_accesses;
        while (n_accesses - n0 < N_RANDOM && cycles - c0 < MAX_RANDOM_CYCLES) begin
            if (rnd(200) == 0) begin
                // RST_N low for three or four edges; the inputs stay random meanwhile, CS too.
                @(posedge CLK);
                #(safe_offset(0.1, T - 0.1));
                RST_N = 1'b0;
                repeat (2 + rnd(2)) drive(rnd(2), rnd(2), rnd(16), rnd(65536), 0);
                @(posedge CLK);
                #(safe_offset(0.1, T - 0.1));
                RST_N = 1'b1;
                intend = -1;
            end else begin
                case (rnd(4))
                    0:       d = 16'h0000;
                    1:       d = 16'hffff;
                    default: d = rnd(65536);
                endcase
                drive(rnd(5) < 3, rnd(2), rnd(16), d, -1);
            end
        end
        if (n_accesses - n0 < N_RANDOM)
            fail($sformatf("random part: %0d accesses in %0d cycles, %0d planned", n_accesses - n0, cycles - c0, N_RANDOM));
        drive(1'b0, 1'b0, 4'd0, 16'h0000, -1);
        idle(12);                              // the slow model's last changes come 27 ns after E0

        @(posedge CLK); #(H / 4);
        chk.check_done();
        chk_slow.check_done();
        if (chk_slow.overlapped == 0) fail("no read was sensed while an earlier change was pending");
        if (n_cut_writes == 0 || n_cut_reads == 0) fail("no write or no read was cut by reset");
        $display("logic_tb: %0d cycles, %0d accesses (%0d writes, %0d reads checked), %0d resets (%0d writes and %0d reads cut before F0)",
                 cycles, n_accesses, n_writes, n_reads_checked, n_resets, n_cut_writes, n_cut_reads);
        $display("logic_tb: %0d control samples; Q bit changes at their times: %0d (model), %0d (slow model, %0d reads sensed with a change pending)",
                 n_ctl_samples, chk.changes, chk_slow.changes, chk_slow.overlapped);
        $display("failures = %0d", failures + chk.failures + chk_slow.failures);
        $finish;
    end

endmodule

`default_nettype wire
