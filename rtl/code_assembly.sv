// =============================================================================
// code_assembly.sv    Sampled code to VCO phase in ring-stage codes
// =============================================================================
// code = {qn2, qn1, qn0, q2, q1, q0, d2, d1, r2, r1, r0}, one reference edge.
// phase counts ring-stage delays, 0 to 191 over one reference period.
//
// The divider bits are taken to change where the sampled data show them:
// d1 rises on entry to ring state d1_state, and d2 changes at position
// d2_position of the d1 period. Near that d2 change the stale-or-fresh d2 is
// not trusted; whether the count copies agree decides the half instead,
// because q runs ahead of qn only in the half after the counting edge.

module code_assembly (
    input  logic [10:0] code,
    input  logic [2:0]  d1_state,       // 0 to 5
    input  logic [3:0]  d2_position,    // 0 to 11
    input  logic        count_on_fall,  // ck4 rises with d2 falling
    output logic [7:0]  phase,
    output logic        garbled
);

    logic [2:0] ring;
    logic       d1, d2;
    logic [2:0] q, qn;

    assign ring = code[2:0];
    assign d1   = code[3];
    assign d2   = code[4] ^ count_on_fall;
    assign q    = code[7:5];
    assign qn   = code[10:8];

    // -------------------------------------------------------------------------
    // Ring state from the Johnson code
    // -------------------------------------------------------------------------
    logic [2:0] state;
    logic       ring_bad;

    always_comb begin
        ring_bad = 1'b0;
        case (ring)
            3'b001:  state = 3'd0;
            3'b011:  state = 3'd1;
            3'b111:  state = 3'd2;
            3'b110:  state = 3'd3;
            3'b100:  state = 3'd4;
            3'b000:  state = 3'd5;
            default: begin
                state    = 3'd0;
                ring_bad = 1'b1;
            end
        endcase
    end

    // -------------------------------------------------------------------------
    // Position in the d1 period, counted from the d1 rise
    // -------------------------------------------------------------------------
    logic [3:0] after_d1;
    logic [3:0] in_d1;

    always_comb begin
        after_d1 = {1'b0, state} + 4'd6 - {1'b0, d1_state};
        if (after_d1 >= 4'd6)
            after_d1 = after_d1 - 4'd6;
        in_d1 = d1 ? after_d1 : after_d1 + 4'd6;
    end

    // -------------------------------------------------------------------------
    // Position in the d2 period, counted from the d2 edge that clocks the count
    // -------------------------------------------------------------------------
    logic [4:0] after_d2;
    logic       near_edge;
    logic       second_half;
    logic       copies_differ;

    assign copies_differ = q != qn;

    // q changes 3 to 11 codes after the counting edge and qn 12 codes later,
    // so for 3 codes after either d2 edge and 1 code before it both copies
    // are steady and tell the halves apart where d2 itself may be stale.
    always_comb begin
        after_d2 = {1'b0, in_d1} + 5'd12 - {1'b0, d2_position};
        if (after_d2 >= 5'd12)
            after_d2 = after_d2 - 5'd12;

        near_edge = after_d2 < 5'd3 || after_d2 >= 5'd11;
        if (after_d2 < 5'd3)
            second_half = copies_differ;
        else if (after_d2 >= 5'd11)
            second_half = !copies_differ;
        else
            second_half = !d2;
    end

    // -------------------------------------------------------------------------
    // Count from the copy that is stable in this half
    // -------------------------------------------------------------------------
    logic [4:0] in_d2;
    logic [2:0] count;

    always_comb begin
        in_d2 = second_half ? after_d2 + 5'd12 : after_d2;
        count = second_half ? q : qn + 3'd1;
    end

    assign phase   = {2'b00, count, 3'b000} + {1'b0, count, 4'b0000} + {3'b000, in_d2};
    // The copies are compared only where both are steady
    assign garbled = ring_bad || (near_edge && q != qn && q != qn + 3'd1);

endmodule
