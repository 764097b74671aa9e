// -----------------------------------------------------------------------------
// trips_search.sv  bench-side search controller of the trips bench
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module trips_search #(
    parameter int PROBES      = 8,
    parameter int LEVELS      = 15,
    parameter int LATENCY     = 4,      // falls from a VIN update to its DOUT
    parameter int CODE_BITS   = 16,
    parameter real VIN_BASE   = 0.60,   // volts at code 0
    parameter real VIN_LSB    = 10e-6,  // volts a code
    parameter int PROBE_STEPS = 11,
    parameter int LEVEL_STEPS = 9,
    parameter int SETTLE      = 6
) (
    input  logic                 clk,
    input  logic [PROBES-1:0]    q,
    input  logic [3:0]           dout,
    input  logic                 sdo_en,
    output logic [CODE_BITS-1:0] vin_code,
    output logic                 rst_n,
    output logic                 test,
    output logic [2:0]           phase
);

    localparam int PROBE_SPAN = 15000;   // +-150 mV around the nominal trip
    localparam int LEVEL_SPAN = 6000;    // +-60 mV around V_k

    typedef enum logic [2:0] {RESET_SETTLE, PROBE, CALIBRATE, DUMP, NORMAL_SETTLE, LEVEL, DONE} phase_t;
    phase_t state;

    int lo [LEVELS];
    int hi [LEVELS];
    int steps;
    int turn;
    int wait_count;
    int in_flight_turn [LATENCY];
    int in_flight_code [LATENCY];
    logic seen_dump;

    // nominal trip of probe p (comparator 9p) and ideal level k, in codes
    function automatic int probe_nominal(int p);
        return int'((0.740 + 0.005 * 9 * p - VIN_BASE) / VIN_LSB);
    endfunction

    function automatic int level_nominal(int k);
        return int'((0.740 + 0.020 * (k + 1) - VIN_BASE) / VIN_LSB);
    endfunction

    // the input DAC reaches 0.60 to 1.255 V
    function automatic int clamp(int code);
        return code < 0 ? 0 : code > 65535 ? 65535 : code;
    endfunction

    function automatic int middle(int a, int b);
        return (a + b) / 2;
    endfunction

    assign phase = state;

    // VIN moves on the CLK fall, so it settles while the sampler tracks
    always @(negedge clk) begin
        case (state)
            RESET_SETTLE: begin
                rst_n <= 1'b0;
                test  <= 1'b0;
                if (wait_count == SETTLE) begin
                    for (int p = 0; p < PROBES; p++) begin
                        lo[p] = clamp(probe_nominal(p) - PROBE_SPAN);
                        hi[p] = clamp(probe_nominal(p) + PROBE_SPAN);
                    end
                    turn  <= 0;
                    steps <= 0;
                    state <= PROBE;
                    vin_code <= middle(clamp(probe_nominal(0) - PROBE_SPAN), clamp(probe_nominal(0) + PROBE_SPAN));
                end
                wait_count <= wait_count + 1;
            end

            // Q of the probe tested at the last fall is valid now
            PROBE: begin
                if (q[turn]) hi[turn] = vin_code;
                else         lo[turn] = vin_code;
                if (turn == PROBES - 1 && steps == PROBE_STEPS - 1) begin
                    state      <= CALIBRATE;
                    test       <= 1'b1;
                    wait_count <= 0;
                    vin_code   <= level_nominal(7);
                end else begin
                    turn     <= (turn + 1) % PROBES;
                    steps    <= steps + (turn == PROBES - 1);
                    vin_code <= middle(lo[(turn + 1) % PROBES], hi[(turn + 1) % PROBES]);
                end
            end

            CALIBRATE: begin
                if (wait_count == 1) rst_n <= 1'b1;
                wait_count <= wait_count + 1;
                if (sdo_en) state <= DUMP;
            end

            DUMP: if (!sdo_en) begin
                test       <= 1'b0;
                wait_count <= 0;
                state      <= NORMAL_SETTLE;
            end

            NORMAL_SETTLE: begin
                if (wait_count == SETTLE) begin
                    for (int k = 0; k < LEVELS; k++) begin
                        lo[k] = level_nominal(k) - LEVEL_SPAN;
                        hi[k] = level_nominal(k) + LEVEL_SPAN;
                    end
                    for (int slot = 0; slot < LATENCY; slot++) in_flight_turn[slot] = -1;
                    turn       <= 0;
                    steps      <= 0;
                    wait_count <= 0;
                    state      <= LEVEL;
                end
                if (wait_count != SETTLE) wait_count <= wait_count + 1;
            end

            // DOUT of the test set LATENCY falls ago is valid now
            LEVEL: begin
                if (in_flight_turn[LATENCY-1] >= 0) begin
                    if (dout > in_flight_turn[LATENCY-1]) hi[in_flight_turn[LATENCY-1]] = in_flight_code[LATENCY-1];
                    else                                   lo[in_flight_turn[LATENCY-1]] = in_flight_code[LATENCY-1];
                end
                for (int slot = LATENCY - 1; slot > 0; slot--) begin
                    in_flight_turn[slot] = in_flight_turn[slot-1];
                    in_flight_code[slot] = in_flight_code[slot-1];
                end
                if (steps < LEVEL_STEPS) begin
                    in_flight_turn[0] = turn;
                    in_flight_code[0] = middle(lo[turn], hi[turn]);
                    vin_code <= middle(lo[turn], hi[turn]);
                    turn     <= (turn + 1) % LEVELS;
                    steps    <= steps + (turn == LEVELS - 1);
                end else begin
                    in_flight_turn[0] = -1;
                    wait_count <= wait_count + 1;
                    if (wait_count == LATENCY) state <= DONE;
                end
            end

            default: ;
        endcase
    end

    initial begin
        state      = RESET_SETTLE;
        rst_n      = 1'b0;
        test       = 1'b0;
        wait_count = 0;
        vin_code   = level_nominal(7);
    end

endmodule

// d_cosim ports: ascending ranges, since the shim takes the left bit first
module trips_cosim (
    input  logic [0:13] in,
    output logic [0:20] out
);
    logic [7:0]  q;
    logic [3:0]  dout;
    logic [15:0] code;
    logic [2:0]  phase;

    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : probes
        assign q[bit_index] = in[1 + bit_index];
    end
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : levels
        assign dout[bit_index] = in[9 + bit_index];
    end
    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : codes
        assign out[bit_index] = code[bit_index];
    end
    for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : phases
        assign out[18 + bit_index] = phase[bit_index];
    end

    trips_search search (
        .clk(in[0]), .q(q), .dout(dout), .sdo_en(in[13]),
        .vin_code(code), .rst_n(out[16]), .test(out[17]), .phase(phase)
    );
endmodule
