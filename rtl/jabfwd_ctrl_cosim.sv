// jabfwd_ctrl with one input and one output vector, for d_cosim.
`timescale 1ns / 1ps

module jabfwd_ctrl_cosim (
  input  logic [19:0] in,   // {cfg_wdata, cfg_addr, cfg_we, cfg_req, lo, hi, link_idle, fb4, rst_n, clk}
  output logic [19:0] out   // {flag, lock, band, win_sel, preset, cp_en, vco_en, ldo_en, cfg_rdata, cfg_ack}
);

  jabfwd_ctrl ctrl (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .fb4       (in[2]),
    .link_idle (in[3]),
    .hi        (in[4]),
    .lo        (in[5]),
    .cfg_req   (in[6]),
    .cfg_we    (in[7]),
    .cfg_addr  (in[11:8]),
    .cfg_wdata (in[19:12]),
    .cfg_ack   (out[0]),
    .cfg_rdata (out[8:1]),
    .ldo_en    (out[9]),
    .vco_en    (out[10]),
    .cp_en     (out[11]),
    .preset    (out[12]),
    .win_sel   (out[13]),
    .band      (out[17:14]),
    .lock      (out[18]),
    .flag      (out[19])
  );

endmodule
