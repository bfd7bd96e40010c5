`timescale 1ns / 1ps

module lodex_encoder_tb;

    localparam real LSB_MV = 12.5;
    localparam real BOTTOM_MV = -400.0;
    localparam int  MAX_SAMPLES = 8192;
    localparam int  NONE = -1;

    // dut
    logic        CKG = 1'b0;
    logic        PD = 1'b0;
    logic [15:0] fine = '0;
    logic [3:0]  coarse = '0;
    wire  [5:0]  code;
    wire         OVR;

    lodex_encoder dut (
        .CKG(CKG), .PD(PD),
        .C00(fine[0]),  .C01(fine[1]),  .C02(fine[2]),  .C03(fine[3]),
        .C04(fine[4]),  .C05(fine[5]),  .C06(fine[6]),  .C07(fine[7]),
        .C08(fine[8]),  .C09(fine[9]),  .C10(fine[10]), .C11(fine[11]),
        .C12(fine[12]), .C13(fine[13]), .C14(fine[14]), .C15(fine[15]),
        .K0(coarse[0]), .K1(coarse[1]), .K2(coarse[2]), .K3(coarse[3]),
        .D0(code[0]), .D1(code[1]), .D2(code[2]), .D3(code[3]), .D4(code[4]), .D5(code[5]),
        .OVR(OVR)
    );

    // comparator thresholds
    function automatic real edge_mv(real edge_index);
        return BOTTOM_MV + LSB_MV * edge_index;
    endfunction

    // C(i) rises at its first threshold above a period boundary and repeats every 16 edges.
    // F15 joins folder 7 to folder 0 inverted, so C07 has four crossings and no swing
    // beyond the outermost pairs (edges -7 and 71), where its level is left open.
    function automatic int first_edge(int i);
        if (i == 15)
            return 0;
        else if (i < 8)
            return i + 1;
        else
            return i - 15;
    endfunction

    function automatic int crossings(int i);
        return (i == 7) ? 4 : 5;
    endfunction

    function automatic real fine_threshold_mv(int i, int n);
        return edge_mv(first_edge(i) + 16 * n);
    endfunction

    function automatic real coarse_threshold_mv(int k);
        case (k)
            0: return edge_mv(9);
            1: return edge_mv(25);
            2: return edge_mv(39);
            default: return edge_mv(55);
        endcase
    endfunction

    function automatic bit c07_open(real level_mv);
        return level_mv < edge_mv(-7) || level_mv > edge_mv(71);
    endfunction

    // C08..C15 sit high below every threshold because their inputs are taken crossed
    function automatic logic [15:0] ideal_fine(real level_mv, bit c07_level);
        logic [15:0] bits;
        int count;
        for (int i = 0; i < 16; i++) begin
            count = 0;
            for (int n = 0; n < crossings(i); n++)
                if (level_mv > fine_threshold_mv(i, n))
                    count++;
            bits[i] = (count % 2 == 1) ^ (i >= 8);
        end
        if (c07_open(level_mv))
            bits[7] = c07_level;
        return bits;
    endfunction

    real offset_mv [4];

    function automatic logic [3:0] ideal_coarse(real level_mv);
        logic [3:0] bits;
        for (int k = 0; k < 4; k++)
            bits[k] = level_mv > coarse_threshold_mv(k) + offset_mv[k];
        return bits;
    endfunction

    function automatic int ideal_code(real level_mv);
        real position;
        position = $floor((level_mv - BOTTOM_MV) / LSB_MV);
        if (position < 0.0)
            return 0;
        if (position > 63.0)
            return 63;
        return $rtoi(position);
    endfunction

    function automatic bit ideal_ovr(real level_mv);
        return level_mv < edge_mv(0) || level_mv >= edge_mv(64);
    endfunction

    // A wrong comparator next to the thermometer boundary is a shifted threshold, not a
    // bubble: within two LSB of the level the filter follows it by one code.
    function automatic real bubble_level_mv(real level_mv, int i);
        real nearest;
        real distance;
        nearest = fine_threshold_mv(i, 0);
        for (int n = 1; n < crossings(i); n++)
            if ((fine_threshold_mv(i, n) - level_mv) ** 2 < (nearest - level_mv) ** 2)
                nearest = fine_threshold_mv(i, n);
        distance = nearest - level_mv;
        if (distance > 0.0 && distance < 2.0 * LSB_MV)
            return level_mv + LSB_MV;
        if (distance < 0.0 && distance > -2.0 * LSB_MV)
            return level_mv - LSB_MV;
        return level_mv;
    endfunction

    // sample list
    real         level [MAX_SAMPLES];
    logic [15:0] sample_fine [MAX_SAMPLES];
    logic [3:0]  sample_coarse [MAX_SAMPLES];
    int          expect_code [MAX_SAMPLES];
    bit          expect_ovr [MAX_SAMPLES];
    int          sample_count = 0;

    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;

    task automatic add_sample(real level_mv, int flipped, bit c07_level);
        real judged_mv;
        if (sample_count == MAX_SAMPLES)
            $fatal(1, "sample list full");
        judged_mv = (flipped == NONE) ? level_mv : bubble_level_mv(level_mv, flipped);
        level[sample_count] = level_mv;
        sample_fine[sample_count] = ideal_fine(level_mv, c07_level);
        if (flipped != NONE)
            sample_fine[sample_count][flipped] = ~sample_fine[sample_count][flipped];
        sample_coarse[sample_count] = ideal_coarse(level_mv);
        expect_code[sample_count] = ideal_code(judged_mv);
        expect_ovr[sample_count] = ideal_ovr(judged_mv);
        sample_count++;
    endtask

    task automatic add_level(real level_mv);
        if (c07_open(level_mv)) begin
            add_sample(level_mv, NONE, 1'b0);
            add_sample(level_mv, NONE, 1'b1);
        end else
            add_sample(level_mv, NONE, 1'b0);
    endtask

    // streaming at 200 MS/s: coarse bits of sample n after CKG falls in period n,
    // fine bits of sample n 0.6 ns after edge n+1, code checked after edge n+2
    localparam real HALF_NS = 2.5;

    task automatic check_output(int sample, string moment);
        checks++;
        if ($isunknown({code, OVR}) || code !== expect_code[sample][5:0] || OVR !== expect_ovr[sample]) begin
            failures++;
            $display("FAIL %s sample %0d level %0.3f mV fine %b coarse %b: D = %0d OVR = %b, expected %0d %b",
                     moment, sample, level[sample], sample_fine[sample], sample_coarse[sample],
                     code, OVR, expect_code[sample], expect_ovr[sample]);
        end
    endtask

    task automatic stream(int first, int last);
        for (int n = first; n <= last + 2; n++) begin
            CKG = 1'b1;
            #0.6;
            if (n - 1 >= first && n - 1 <= last)
                fine = sample_fine[n - 1];
            #0.9;
            if (n - 2 >= first && n - 2 <= last)
                check_output(n - 2, "after edge");
            #(HALF_NS - 1.5);
            CKG = 1'b0;
            #0.3;
            if (n <= last)
                coarse = sample_coarse[n];
            #(HALF_NS - 0.4);
            if (n - 2 >= first && n - 2 <= last)
                check_output(n - 2, "before edge");
            #0.1;
        end
    endtask

    task automatic count_unknowns(string moment);
        logic [6:0] outputs;
        outputs = {code, OVR};
        for (int b = 0; b < 7; b++)
            if ($isunknown(outputs[b])) begin
                reset_unknowns++;
                $display("UNKNOWN %s: output bit %0d is %b", moment, b, outputs[b]);
            end
        if (!$isunknown(outputs) && outputs !== '0) begin
            failures++;
            $display("FAIL %s: D = %0d OVR = %b in power-down", moment, code, OVR);
        end
    endtask

    // test plan
    real lfsr_level;
    int unsigned lfsr = 32'h1d872b41;
    int first_sweep;

    initial begin
        for (int j = 0; j < 4; j++)
            offset_mv[j] = 0.0;

        // reset from power-up with unknown inputs
        fine = 'x;
        coarse = 'x;
        #1.0;
        PD = 1'b1;
        #0.5;
        count_unknowns("PD from power-up");
        #2.0;
        PD = 1'b0;
        #2.0;

        // every code centre, with levels beyond full scale
        for (int c = -40; c < 104; c++)
            add_level(edge_mv(c + 0.5));

        // both sides of each coarse threshold
        for (int k = 0; k < 4; k++) begin
            add_level(coarse_threshold_mv(k) - 0.5);
            add_level(coarse_threshold_mv(k) + 0.5);
            add_level(coarse_threshold_mv(k) - 0.4 * LSB_MV);
            add_level(coarse_threshold_mv(k) + 0.4 * LSB_MV);
        end

        // up to the rails on both inputs (1.8 V differential)
        for (real v = -1800.0 + LSB_MV / 2.0; v < 1800.0; v += 50.0)
            add_level(v);

        // coarse offsets up to 6 LSB must not move the period choice
        for (int k = 0; k < 4; k++)
            for (int shift = -6; shift <= 6; shift++) begin
                for (int j = 0; j < 4; j++)
                    offset_mv[j] = (j == k) ? shift * LSB_MV + 0.3 : 0.0;
                for (int c = -10; c < 10; c++)
                    add_sample(coarse_threshold_mv(k) + (c + 0.5) * LSB_MV, NONE, 1'b0);
            end

        // a single wrong comparator at every position, over all fine states
        for (int j = 0; j < 4; j++)
            offset_mv[j] = 0.0;
        for (int c = -6; c < 71; c++)
            for (int i = 0; i < 16; i++)
                add_sample(edge_mv(c + 0.5), i, 1'b0);

        // random levels, so that each sample differs from the one before
        for (int n = 0; n < 600; n++) begin
            lfsr = lfsr ^ (lfsr << 13);
            lfsr = lfsr ^ (lfsr >> 17);
            lfsr = lfsr ^ (lfsr << 5);
            lfsr_level = -1000.0 + 2000.0 * (lfsr % 1000003) / 1000003.0 + 0.0007;
            add_level(lfsr_level);
        end

        stream(0, sample_count - 1);
        first_sweep = sample_count;

        // power-down in the middle of a period with the clock still running
        for (int c = 0; c < 64; c += 7)
            add_level(edge_mv(c + 0.5));
        stream(first_sweep, first_sweep + 4);
        CKG = 1'b1;
        #1.7;
        PD = 1'b1;
        #0.2;
        count_unknowns("PD during operation");
        repeat (4) begin
            #(HALF_NS - 0.2);
            CKG = ~CKG;
        end
        count_unknowns("PD held with the clock running");
        CKG = 1'b0;
        PD = 1'b0;
        #(2 * HALF_NS);
        stream(first_sweep + 5, sample_count - 1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
