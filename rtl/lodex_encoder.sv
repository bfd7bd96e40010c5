`timescale 1ns / 1ps

module lodex_encoder (
    input  logic CKG,
    input  logic PD,
    input  logic C00, C01, C02, C03, C04, C05, C06, C07,
    input  logic C08, C09, C10, C11, C12, C13, C14, C15,
    input  logic K0, K1, K2, K3,
    output logic D0, D1, D2, D3, D4, D5,
    output logic OVR
);

    logic [15:0] fine;
    logic [17:0] ring;
    logic [15:0] filtered;
    logic [14:0] transitions;
    logic [3:0]  coarse;
    logic [3:0]  coarse_held;
    logic [3:0]  position;
    logic        f4;
    logic        period;
    logic        under_range;
    logic        over_range;
    logic [5:0]  code;
    logic        out_of_range;
    logic [5:0]  code_held;
    logic        out_of_range_held;

    assign fine = {C15, C14, C13, C12, C11, C10, C09, C08,
                   C07, C06, C05, C04, C03, C02, C01, C00};
    assign coarse = {K3, K2, K1, K0};

    // bubble filter; the ring closes through the twist, so each end sees the other inverted
    assign ring = {~fine[0], fine, ~fine[15]};

    for (genvar i = 0; i < 16; i++) begin : majority
        assign filtered[i] = (ring[i] & ring[i+1]) | (ring[i] & ring[i+2]) | (ring[i+1] & ring[i+2]);
    end

    // boundary position in C00..C14
    assign transitions = filtered[15:1] ^ filtered[14:0];

    always_comb begin
        position = 4'd0;
        for (int i = 1; i < 16; i++)
            if (transitions[i-1])
                position = position | 4'(i);
    end

    // period and range from the coarse bits
    assign f4          = filtered[15];
    assign over_range  = ~f4 & coarse_held[3];
    assign under_range = f4 & ~coarse_held[0];
    assign period      = f4 ? coarse_held[2] : coarse_held[1];

    always_comb begin
        if (over_range)
            code = 6'd63;
        else if (under_range)
            code = 6'd0;
        else
            code = {period, f4, position};
    end
    assign out_of_range = over_range | under_range;

    // coarse bits are one edge ahead of the fine bits of the same sample
    always_ff @(posedge CKG or posedge PD)
        if (PD)
            coarse_held <= '0;
        else
            coarse_held <= coarse;

    always_ff @(posedge CKG or posedge PD)
        if (PD) begin
            code_held         <= '0;
            out_of_range_held <= 1'b0;
        end else begin
            code_held         <= code;
            out_of_range_held <= out_of_range;
        end

    assign {D5, D4, D3, D2, D1, D0} = code_held;
    assign OVR = out_of_range_held;

endmodule
