// =============================================================================
// code_assembly.sv    Sampled code to VCO phase in ring-stage codes
// =============================================================================
// code = {d2m, d1m, qn2, qn1, qn0, q2, q1, q0, d2, d1, r2, r1, r0}, one
// reference edge. phase counts ring-stage delays, 0 to 191 over one
// reference period.
//
// The phase is resolved from fine to coarse. Each divider bit has a master
// copy that changes half a clock period before it, and the phase already
// resolved says which of the two is far from its edge. The switch points lie
// midway between the transition windows of the copies measured over the
// corners, so they hold at every corner without alignment.

module code_assembly (
    input  logic [12:0] code,
    output logic [7:0]  phase,
    output logic        garbled,
    output logic        use_d1m,
    output logic        use_d2m,
    output logic [1:0]  count_copy      // 0: q + 1, 1: qn + 1, 2: q
);

    // -------------------------------------------------------------------------
    // Switch points
    // -------------------------------------------------------------------------
    // Ring states are counted from the one entered when the sampled d1 rises.
    // The ring phases reach their latches through the sampler's phase
    // buffers, so at tt and slow d1 changes from -0.75 to 0 and d1m from 2.5
    // to 3.25, and the fast sweep keeps both at least 0.75 codes from these
    // switch points; d1 is taken in states 1 to 3.
    localparam logic [2:0] D1_STATE  = 3'd1;
    localparam logic [2:0] D1_FROM   = 3'd1;
    localparam logic [2:0] D1_UNTIL  = 3'd4;

    // Codes of the d1 period, counted from the d1 rise. d2 changes from 0.5
    // to 1.75 and d2m from 6.5 to 7.75; d2 is taken from 4 to 9.
    localparam logic [3:0] D2_FROM   = 4'd4;
    localparam logic [3:0] D2_UNTIL  = 4'd10;

    // Codes of the ck4 period, counted from the d1 rise before the d2 rise.
    // The sampled q changes from 7.25 to 16.5 and qn from 19.25 to 28.5.
    localparam logic [4:0] QN_FROM   = 5'd6;
    localparam logic [4:0] Q_FROM    = 5'd18;

    logic [2:0] ring;
    logic       d1, d2, d1m, d2m;
    logic [2:0] q, qn;

    assign ring = code[2:0];
    assign d1   = code[3];
    assign d2   = code[4];
    assign q    = code[7:5];
    assign qn   = code[10:8];
    assign d1m  = code[11];
    assign d2m  = code[12];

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
    // Half of the d1 period: d1 or d1m, chosen by the ring state
    // -------------------------------------------------------------------------
    // Late in the half, d1m already shows the next half.
    logic [2:0] after_d1;
    logic       d1_low_half;
    logic [3:0] in_d1;

    always_comb begin
        if (state >= D1_STATE)
            after_d1 = state - D1_STATE;
        else
            after_d1 = state + 3'd6 - D1_STATE;

        use_d1m = after_d1 < D1_FROM || after_d1 >= D1_UNTIL;
        if (!use_d1m)
            d1_low_half = !d1;
        else if (after_d1 >= D1_UNTIL)
            d1_low_half = d1m;
        else
            d1_low_half = !d1m;

        in_d1 = {1'b0, after_d1} + (d1_low_half ? 4'd6 : 4'd0);
    end

    // -------------------------------------------------------------------------
    // Half of the ck4 period: d2 or d2m, chosen by the position in d1
    // -------------------------------------------------------------------------
    logic       d2_low_half;
    logic [4:0] in_ck4;

    always_comb begin
        use_d2m = in_d1 < D2_FROM || in_d1 >= D2_UNTIL;
        if (!use_d2m)
            d2_low_half = !d2;
        else if (in_d1 >= D2_UNTIL)
            d2_low_half = d2m;
        else
            d2_low_half = !d2m;

        in_ck4 = {1'b0, in_d1} + (d2_low_half ? 5'd12 : 5'd0);
    end

    // -------------------------------------------------------------------------
    // Count: q + 1, qn + 1 or q, chosen by the position in ck4
    // -------------------------------------------------------------------------
    logic [2:0] count;

    always_comb begin
        if (in_ck4 < QN_FROM) begin
            count_copy = 2'd0;
            count      = q + 3'd1;
        end else if (in_ck4 < Q_FROM) begin
            count_copy = 2'd1;
            count      = qn + 3'd1;
        end else begin
            count_copy = 2'd2;
            count      = q;
        end
    end

    assign phase   = {1'b0, count, 4'b0000} + {2'b00, count, 3'b000} + {3'b000, in_ck4};
    assign garbled = ring_bad;

endmodule
