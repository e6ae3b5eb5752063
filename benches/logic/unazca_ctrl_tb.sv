`timescale 1ns / 1ps

module unazca_ctrl_tb;

    localparam real HALF_NS = 500.0;
    localparam real SETTLE_NS = 20.0;
    localparam int FRAME_CYCLES = 20;
    localparam int RANDOM_FRAMES = 100;

    // the ideal parameter file that the bench is run with
    localparam real VCM = 0.8;
    localparam real GAIN = 2.0;
    localparam real STEP = 0.5;
    localparam real OFFSET = 0.03;
    localparam real THI = 0.90;
    localparam real TLO = 0.65;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        HALT = 1'b0;
    logic [1:0]  FORCE = 2'b00;
    wire         HIA, LOA, HIB, LOB;
    logic        BIAS_EN, RUNA, RUNB, TRACK, FRC, FHI, FLO, TEST, SWAP, DRDY, TDEC;
    logic [10:0] DOUT;
    real         VIN = 0.8;
    real         VTEST = 0.8;

    integer      failures = 0;
    integer      checks = 0;
    integer      seed = 20261;
    logic [10:0] last_code = 11'd0;
    integer      pattern [1:10];

    unazca_core_model core (
        .CLK(CLK), .BIAS_EN(BIAS_EN), .RUNA(RUNA), .RUNB(RUNB), .TRACK(TRACK),
        .FRC(FRC), .FHI(FHI), .FLO(FLO), .TEST(TEST), .SWAP(SWAP),
        .VIN(VIN), .VTEST(VTEST), .HIA(HIA), .LOA(LOA), .HIB(HIB), .LOB(LOB));

    unazca_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .HALT(HALT), .FORCE(FORCE),
        .HIA(HIA), .LOA(LOA), .HIB(HIB), .LOB(LOB),
        .BIAS_EN(BIAS_EN), .RUNA(RUNA), .RUNB(RUNB), .TRACK(TRACK),
        .FRC(FRC), .FHI(FHI), .FLO(FLO), .TEST(TEST), .SWAP(SWAP),
        .DOUT(DOUT), .DRDY(DRDY), .TDEC(TDEC));

    always #(HALF_NS) CLK = ~CLK;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("failed at %0d ns: %s", $time, what);
        end
    endtask

    task automatic rise();
        @(posedge CLK);
        #(SETTLE_NS);
    endtask

    task automatic fall();
        @(negedge CLK);
        #(SETTLE_NS);
    endtask

    // comparator pair for a decision; both high reads as +1, as LO & ~HI does
    function automatic logic [1:0] pair(input integer decision, input logic both);
        if (decision > 0)
            return both ? 2'b11 : 2'b10;
        return decision < 0 ? 2'b01 : 2'b00;
    endfunction

    // a decision other than the one due, so a read at the wrong edge shows in the code
    function automatic logic [1:0] other(input integer decision);
        return pair(decision == 1 ? -1 : decision + 1, 1'b0);
    endfunction

    function automatic logic [10:0] code_of();
        integer total;
        total = 1024;
        for (int i = 1; i <= 10; i++)
            total += pattern[i] * (1 << (10 - i));
        return total;
    endfunction

    function automatic integer decide(input real level);
        return level > THI ? 1 : level < TLO ? -1 : 0;
    endfunction

    function automatic real residue(input real level, input integer decision);
        return VCM + GAIN * (level - VCM) - decision * STEP + OFFSET;
    endfunction

    function automatic logic [10:0] ideal_code(input real level);
        integer total;
        integer decision;
        real    x;
        total = 1024;
        x = level;
        for (int i = 1; i <= 10; i++) begin
            decision = decide(x);
            total += decision * (1 << (10 - i));
            x = residue(x, decision);
        end
        return total;
    endfunction

    // One conversion frame from just after the edge that starts cycle 0. With forced set, the bench
    // drives each decision of the pattern on the comparator wires only for the half cycle in which
    // the controller should read it. It returns after the edge that starts cycle last, and takes
    // next_vin in cycle 8.
    task automatic frame(input logic forced, input logic reported,
                         input logic [10:0] expected, input real next_vin, input integer last = FRAME_CYCLES,
                         input integer glitch = -1, input logic both = 1'b0);
        string where;
        logic  held_tdec;
        held_tdec = TDEC;
        for (int c = 0; c < last; c++) begin
            where = $sformatf("cycle %0d", c);
            check(BIAS_EN === (c <= 5), {where, ": BIAS_EN"});
            check(RUNB === (c >= 1 && c <= 5), {where, ": RUNB"});
            check(TEST === 1'b0 && SWAP === 1'b0, {where, ": TEST or SWAP"});
            check(DRDY === (reported && c == 6), $sformatf("%s: DRDY %b", where, DRDY));
            check(TDEC === held_tdec, {where, ": TDEC moved outside test mode"});
            if (reported && c >= 6)
                check(DOUT === expected, $sformatf("%s: DOUT %0d, expected %0d", where, DOUT, expected));
            else
                check(DOUT === last_code, $sformatf("%s: DOUT %0d moved from %0d", where, DOUT, last_code));
            if (c == 8)
                VIN = next_vin;
            if (c == glitch)
                fork
                    begin
                        #80 HALT = 1'b1;
                        #700 HALT = 1'b0;
                    end
                join_none
            if (forced)
                drive_a((c >= 1 && c <= 5) ? pair(pattern[2 * c - 1], both) : other(c % 3 - 1));

            fall();
            check(RUNA === (c <= 4), {where, ": RUNA"});
            check(TRACK === (c == 0 || c >= 5), {where, ": TRACK"});
            check(FRC === 1'b0 && FHI === 1'b0 && FLO === 1'b0, {where, ": forcing outside test mode"});
            check(DRDY === (reported && c == 6), $sformatf("%s, phase 2: DRDY %b", where, DRDY));
            if (forced) begin
                drive_a((c >= 1 && c <= 5) ? other(pattern[2 * c - 1]) : other(c % 3));
                drive_b((c >= 1 && c <= 5) ? pair(pattern[2 * c], both) : other(c % 3 - 1));
            end

            rise();
            if (forced)
                drive_b((c >= 1 && c <= 5) ? other(pattern[2 * c]) : other(c % 3));
        end
        if (reported && last > 6)
            last_code = expected;
    endtask

    task automatic forced_frame(input logic both = 1'b0);
        frame(1'b1, 1'b1, code_of(), VIN, FRAME_CYCLES, -1, both);
    endtask

    // the bench's drive replaces the model's comparators
    // Icarus evaluates a force once, so each new value is forced again as a constant
    task automatic drive_a(input logic [1:0] value);
        if (value[1]) force HIA = 1'b1; else force HIA = 1'b0;
        if (value[0]) force LOA = 1'b1; else force LOA = 1'b0;
    endtask

    task automatic drive_b(input logic [1:0] value);
        if (value[1]) force HIB = 1'b1; else force HIB = 1'b0;
        if (value[0]) force LOB = 1'b1; else force LOB = 1'b0;
    endtask

    task automatic take_over();
        drive_a(2'b00);
        drive_b(2'b00);
    endtask

    task automatic release_decisions();
        release HIA;
        release LOA;
        release HIB;
        release LOB;
    endtask

    task automatic fill(input integer early, input integer at, input integer late, input integer position);
        for (int i = 1; i <= 10; i++)
            pattern[i] = i < position ? early : i == position ? at : late;
    endtask

    task automatic check_reset_values(input string where);
        check(DOUT === 11'd0 && DRDY === 1'b0 && TDEC === 1'b0, {where, ": DOUT, DRDY or TDEC not cleared"});
        check(BIAS_EN === 1'b0 && RUNA === 1'b0 && RUNB === 1'b0 && TRACK === 1'b0,
              {where, ": BIAS_EN, RUNA, RUNB or TRACK not cleared"});
        check(FRC === 1'b0 && FHI === 1'b0 && FLO === 1'b0 && TEST === 1'b0 && SWAP === 1'b0,
              {where, ": FRC, FHI, FLO, TEST or SWAP not cleared"});
    endtask

    // test mode
    // one-cycle frames: stage A samples VIN in phase 2, amplifies with the forced decision in phase 1,
    // stage B's upper comparator takes the residue against VTEST at the falling edge, and TDEC
    // shows it at the next rising edge, high when the residue is above VTEST
    task automatic enter_test(input logic [1:0] entry);
        HALT = 1'b1;
        FORCE = entry;
        rise();
        check(TEST === 1'b1, "entry: TEST");
        check(SWAP === (entry == 2'b11), $sformatf("entry with FORCE %b: SWAP %b", entry, SWAP));
        check(DRDY === 1'b0, "entry: DRDY");
    endtask

    task automatic leave_test();
        HALT = 1'b0;
        rise();
        check(TEST === 1'b0 && SWAP === 1'b0, "exit: TEST or SWAP still high");
    endtask

    task automatic test_case(input logic [1:0] code, input real level, input real margin, input logic swapped);
        integer decision;
        real    expected_residue;
        logic   above;
        string  where;

        decision = code == 2'b01 ? -1 : code == 2'b10 ? 0 : code == 2'b11 ? 1 : decide(level);
        expected_residue = residue(level, decision);
        above = margin < 0;
        where = $sformatf("test mode, FORCE %b, swap %b, VIN %.3f, VTEST %+.3f from the residue", code,
                          swapped, level, margin);
        FORCE = code;
        VIN = level;
        VTEST = expected_residue + margin;
        for (int c = 0; c < 4; c++) begin
            fall();
            check(RUNA === 1'b1 && TRACK === 1'b1, {where, ": RUNA or TRACK"});
            check(FRC === (code != 2'b00) && FHI === (code == 2'b11) && FLO === (code == 2'b01),
                  $sformatf("%s: FRC FHI FLO %b%b%b", where, FRC, FHI, FLO));
            if (c >= 2)
                check(HIB === (above ^ swapped), $sformatf("%s: comparator %b", where, HIB));
            rise();
            check(TEST === 1'b1 && SWAP === swapped, {where, ": TEST or SWAP"});
            check(BIAS_EN === 1'b1 && RUNB === 1'b1, {where, ": BIAS_EN or RUNB"});
            check(DRDY === 1'b0, {where, ": DRDY"});
            if (c >= 2)
                check(TDEC === above, $sformatf("%s: TDEC %b", where, TDEC));
        end

        // VTEST reaches TDEC one rising edge later, and VIN two
        VTEST = expected_residue - margin;
        fall();
        check(TDEC === above, {where, ": TDEC moved before the edge that follows a VTEST step"});
        rise();
        check(TDEC === !above, {where, ": TDEC missed a VTEST step"});
        VIN = level - 2 * margin / GAIN;
        rise();
        check(TDEC === !above, {where, ": TDEC moved one edge after a VIN step"});
        rise();
        check(TDEC === above, {where, ": TDEC missed a VIN step"});
    endtask

    task automatic test_sweep(input logic swapped);
        logic [1:0] code;
        real        levels [0:2];
        for (int f = 0; f < 4; f++) begin
            code = f;
            case (code)
                2'b00: levels = '{0.50, 0.80, 1.10};
                2'b01: levels = '{0.50, 0.60, 0.75};
                2'b10: levels = '{0.75, 0.85, 1.00};
                default: levels = '{1.00, 1.10, 0.85};
            endcase
            for (int l = 0; l < 3; l++) begin
                test_case(code, levels[l], 0.01, swapped);
                test_case(code, levels[l], -0.01, swapped);
            end
        end
    endtask

    initial begin : watchdog
        #(20.0e6);
        $fatal(1, "the bench did not end");
    end

    initial begin : main
        // reset
        #(10.0) RST_N = 1'b0;
        #(1.0);
        check_reset_values("during reset");
        #(3240.0) RST_N = 1'b1;

        // the first frame after reset gives no DRDY
        take_over();
        rise();
        for (int i = 1; i <= 10; i++)
            pattern[i] = $random(seed) % 2;
        frame(1'b1, 1'b0, 11'd0, VIN);

        // decision sequences: each weight alone, then every carry and borrow chain
        for (int position = 1; position <= 10; position++) begin
            fill(0, 1, 0, position);
            forced_frame();
            fill(0, -1, 0, position);
            forced_frame();
            fill(0, 1, 1, position);
            forced_frame();
            fill(0, -1, 1, position);
            forced_frame();
            fill(0, 1, -1, position);
            forced_frame();
            fill(0, -1, -1, position);
            forced_frame();
            fill(1, -1, -1, position);
            forced_frame();
            fill(-1, 1, 1, position);
            forced_frame();
        end
        fill(0, 0, 0, 1);
        forced_frame();
        fill(1, 1, 1, 1);
        forced_frame();
        forced_frame(1'b1);
        fill(-1, -1, -1, 1);
        forced_frame();
        for (int n = 0; n < RANDOM_FRAMES; n++) begin
            for (int i = 1; i <= 10; i++)
                pattern[i] = $random(seed) % 2;
            forced_frame(n % 4 == 0);
        end

        // conversions on the model's own decisions
        release_decisions();
        VIN = 0.41;
        frame(1'b0, 1'b1, ideal_code(0.41), 0.55);
        frame(1'b0, 1'b1, ideal_code(0.55), 0.803);
        frame(1'b0, 1'b1, ideal_code(0.803), 0.97);
        frame(1'b0, 1'b1, ideal_code(0.97), 1.19);
        frame(1'b0, 1'b1, ideal_code(1.19), 0.8);

        // test mode in both input orders
        enter_test(2'b00);
        test_sweep(1'b0);
        leave_test();
        HALT = 1'b1;
        FORCE = 2'b11;
        rise();
        check(TEST === 1'b1 && SWAP === 1'b1, "re-entry with FORCE 11: TEST or SWAP");
        test_sweep(1'b1);
        leave_test();
        enter_test(2'b01);
        leave_test();
        enter_test(2'b10);
        FORCE = 2'b11;
        rise();
        check(SWAP === 1'b0, "FORCE 11 after entry swapped the comparator");
        HALT = 1'b0;
        FORCE = 2'b00;

        // after test mode the next frame starts at the edge where TEST falls and is not reported,
        // and the frame after it is
        rise();
        check(TEST === 1'b0 && SWAP === 1'b0, "exit: TEST or SWAP still high");
        VIN = 0.8;
        frame(1'b0, 1'b0, 11'd0, 0.8);
        frame(1'b0, 1'b1, ideal_code(0.8), 0.8);

        // HALT rising mid-frame drops the frame, and the second frame after HALT falls is reported
        take_over();
        fill(1, -1, 1, 4);
        frame(1'b1, 1'b1, 11'd0, VIN, 3);
        enter_test(2'b10);
        repeat (3) begin
            rise();
            check(TEST === 1'b1 && DRDY === 1'b0, "halted mid-frame: TEST or DRDY");
            check(DOUT === last_code, "halted mid-frame: DOUT moved");
        end
        leave_test();
        fill(-1, 1, 0, 6);
        frame(1'b1, 1'b0, 11'd0, VIN);
        fill(1, -1, 1, 9);
        forced_frame();

        // the frame is complete at the end of cycle 5, so HALT raised then still reports it
        fill(1, 0, -1, 7);
        frame(1'b1, 1'b1, 11'd0, VIN, 5);
        HALT = 1'b1;
        FORCE = 2'b10;
        drive_a(pair(pattern[9], 1'b0));
        fall();
        drive_b(pair(pattern[10], 1'b0));
        rise();
        check(TEST === 1'b1 && DRDY === 1'b1 && DOUT === code_of(),
              $sformatf("HALT in cycle 5: TEST %b DRDY %b DOUT %0d, expected 1 1 %0d", TEST, DRDY, DOUT,
                        code_of()));
        last_code = code_of();
        rise();
        check(DRDY === 1'b0, "HALT in cycle 5: DRDY longer than a cycle");
        leave_test();
        fill(0, 1, -1, 2);
        frame(1'b1, 1'b0, 11'd0, VIN);
        fill(-1, 0, 1, 4);
        forced_frame();

        // a HALT pulse between two rising edges does nothing
        for (int c = 0; c < 6; c++) begin
            fill(-1, 0, 1, c + 3);
            frame(1'b1, 1'b1, code_of(), VIN, FRAME_CYCLES, c);
        end

        // reset mid-frame, released in phase 2 and then in phase 1
        for (int pass = 0; pass < 2; pass++) begin
            fill(1, 1, -1, 3);
            frame(1'b1, 1'b1, 11'd0, VIN, 3);
            #(80.0) RST_N = 1'b0;
            #(1.0);
            check_reset_values("reset mid-frame");
            last_code = 11'd0;
            fall();
            check_reset_values("reset mid-frame, falling edge");
            rise();
            check_reset_values("reset mid-frame, rising edge");
            if (pass == 0)
                fall();
            #(230.0) RST_N = 1'b1;
            rise();
            fill(-1, -1, 1, 5);
            frame(1'b1, 1'b0, 11'd0, VIN);
            fill(1, -1, 0, 8);
            forced_frame();
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
