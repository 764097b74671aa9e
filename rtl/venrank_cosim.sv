// -----------------------------------------------------------------------------
// venrank_cosim.sv  venrank_logic wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// The Icarus shim of d_cosim handles ports of at most 32 bits (a wider port
// hangs ngspice), so in[66:0] and out[91:0] are split into narrower ports. The
// ranges ascend because the shim takes the left bit first: node k of each
// d_cosim list is then bit k of in[] or out[].
module venrank_cosim (
    input  wire [0:2]  in_control,   // in[2:0]    test rst_n clk
    input  wire [0:31] in_low,       // in[34:3]   q[31:0]
    input  wire [0:31] in_high,      // in[66:35]  q[63:32]
    output wire [0:31] out_low,      // out[31:0]  en[31:0]
    output wire [0:31] out_high,     // out[63:32] en[63:32]
    output wire [0:27] out_status    // out[91:64] sdo_en sdo cal_flag cal_done dout self_sel selc stb cal
);

    wire [66:0] in;
    wire [91:0] out;

    // vector bits
    genvar i;
    for (i = 0; i < 3; i++)  begin : control_bits assign in[i]      = in_control[i]; end
    for (i = 0; i < 32; i++) begin : low_bits     assign in[3 + i]  = in_low[i];     end
    for (i = 0; i < 32; i++) begin : high_bits    assign in[35 + i] = in_high[i];    end
    for (i = 0; i < 32; i++) begin : en_low       assign out_low[i]    = out[i];      end
    for (i = 0; i < 32; i++) begin : en_high      assign out_high[i]   = out[32 + i]; end
    for (i = 0; i < 28; i++) begin : status_bits  assign out_status[i] = out[64 + i]; end

    venrank_logic logic_core (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .test     (in[2]),
        .q        (in[66:3]),
        .en       (out[63:0]),
        .cal      (out[64]),
        .stb      (out[65]),
        .selc     (out[74:66]),
        .self_sel (out[83:75]),
        .dout     (out[87:84]),
        .cal_done (out[88]),
        .cal_flag (out[89]),
        .sdo      (out[90]),
        .sdo_en   (out[91])
    );

endmodule
