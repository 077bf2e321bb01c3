// ovarc_cal with one input and one output vector, for d_cosim through Verilator.
//
// vlnggen reorders separate ports, so everything goes through two vectors. d_cosim maps its
// first listed node to the most significant bit of each vector.
//
// | d_cosim position | in_vec bit | signal |
// |---|---|---|
// | 0 | 3 | ready |
// | 1 | 2 | cmp |
// | 2 | 1 | rst_n |
// | 3 | 0 | clk |
//
// | d_cosim position | out_vec bit | signal |
// |---|---|---|
// | 0 | 11 | range |
// | 1 | 10 | half |
// | 2 | 9 | done |
// | 3 | 8 | chop |
// | 4 | 7 | strobe |
// | 5 | 6 | integrate |
// | 6 | 5 | precharge |
// | 7 to 11 | 4 to 0 | code[4] to code[0] |

module ovarc_cal_cosim (
  input  logic [3:0] in_vec,
  output logic [11:0] out_vec
);

  ovarc_cal cal (
    .clk       (in_vec[0]),
    .rst_n     (in_vec[1]),
    .cmp       (in_vec[2]),
    .ready     (in_vec[3]),
    .code      (out_vec[4:0]),
    .half      (out_vec[10]),
    .range     (out_vec[11]),
    .precharge (out_vec[5]),
    .integrate (out_vec[6]),
    .strobe    (out_vec[7]),
    .chop      (out_vec[8]),
    .done      (out_vec[9])
  );

endmodule
