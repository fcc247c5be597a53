// lessflip_wrapper: the SRAM macro as a user integrates it, a bus-side register stage on each
// side of the hard macro lessflip_sram_macro (16 words x 16 bits).
//
// The bus launches CS, WE, A, D and RST_N on a rising edge of CLK; the wrapper registers them
// and the registers drive the macro's pins, so that the macro sees inputs launched by a kit
// flop on the same clock, as its own input budget assumes (settled within 2.0 ns of its clock,
// changing no earlier than 0.3 ns after it). The macro samples CS, WE, A and D at the rising
// edge at which CS is high while it is idle, and is busy for four clocks; the bus keeps to
// that protocol (this stage adds one clock of latency and no protocol of its own). Q holds the
// last word read; the wrapper registers it at every rising edge, one clock after the macro's
// read access ends (4.1 ns after the access's edge at the slow corner).
//
// The request register is cleared while RST_N is low, so no access starts from a stale CS as
// reset is released; the macro's RST_N is the bus's, registered (a synchroniser's last stage).

module lessflip_wrapper (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CS,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

  logic        rst_n_r, cs_r, we_r;
  logic [3:0]  a_r;
  logic [15:0] d_r, q_m;

  always_ff @(posedge CLK) begin
    rst_n_r <= RST_N;
    cs_r    <= CS & RST_N;
    we_r    <= WE;
    a_r     <= A;
    d_r     <= D;
    Q       <= q_m;
  end

  // The macro's ports are scalar, as its GDS labels, LEF and SPICE name them.
  lessflip_sram_macro u_sram (
      .CLK(CLK), .RST_N(rst_n_r), .CS(cs_r), .WE(we_r),
      .A3(a_r[3]), .A2(a_r[2]), .A1(a_r[1]), .A0(a_r[0]),
      .D15(d_r[15]), .D14(d_r[14]), .D13(d_r[13]), .D12(d_r[12]),
      .D11(d_r[11]), .D10(d_r[10]), .D9(d_r[9]),   .D8(d_r[8]),
      .D7(d_r[7]),   .D6(d_r[6]),   .D5(d_r[5]),   .D4(d_r[4]),
      .D3(d_r[3]),   .D2(d_r[2]),   .D1(d_r[1]),   .D0(d_r[0]),
      .Q15(q_m[15]), .Q14(q_m[14]), .Q13(q_m[13]), .Q12(q_m[12]),
      .Q11(q_m[11]), .Q10(q_m[10]), .Q9(q_m[9]),   .Q8(q_m[8]),
      .Q7(q_m[7]),   .Q6(q_m[6]),   .Q5(q_m[5]),   .Q4(q_m[4]),
      .Q3(q_m[3]),   .Q2(q_m[2]),   .Q1(q_m[1]),   .Q0(q_m[0])
  );

endmodule
