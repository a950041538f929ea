// Flat-vector wrapper of cms_sequencer for d_cosim, testbench use only.
//
// vlnggen orders a module's ports its own way, so the sequencer is seen through one input and
// one output vector. d_cosim maps the most significant bit to the first node of each list:
//   inputs  (6):  clk rst_n start log2_m[2] log2_m[1] log2_m[0]
//   outputs (16): busy done row_rst row_tx clamp_n phi_r_n phi_1 phi_1d phi_2 phi_2d
//                 hold_rst hold_sig c2_code[3] c2_code[2] c2_code[1] c2_code[0]
// clamp_n and phi_r_n are active low. d_cosim puts out zeros until the model is first evaluated,
// after the operating point, so zeros on every bit must mean the idle state (clamp and phi_r
// closed, all else open). That is also the sequencer's reset state, in which every output is 0.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [5:0]  control,
    output logic [15:0] phases
);

  cms_sequencer sequencer (
      .clk     (control[5]),
      .rst_n   (control[4]),
      .start   (control[3]),
      .log2_m  (control[2:0]),
      .busy    (phases[15]),
      .done    (phases[14]),
      .row_rst (phases[13]),
      .row_tx  (phases[12]),
      .clamp_n (phases[11]),
      .phi_r_n (phases[10]),
      .phi_1   (phases[9]),
      .phi_1d  (phases[8]),
      .phi_2   (phases[7]),
      .phi_2d  (phases[6]),
      .hold_rst(phases[5]),
      .hold_sig(phases[4]),
      .c2_code (phases[3:0])
  );

endmodule
