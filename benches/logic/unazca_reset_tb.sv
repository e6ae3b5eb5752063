`timescale 1ns / 1ps

module unazca_reset_tb;

    localparam real HALF_NS = 500.0;
    localparam int WIDTH = 22;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        HALT = 1'b0;
    logic [1:0]  FORCE = 2'b00;
    wire         HIA, LOA, HIB, LOB;
    logic        BIAS_EN, RUNA, RUNB, TRACK, FRC, FHI, FLO, TEST, SWAP, DRDY, TDEC;
    logic [10:0] DOUT;
    real         VIN = 0.8;
    real         VTEST = 0.8;

    logic [WIDTH-1:0] unknown = '0;
    integer           points = 0;
    integer           stale_reports = 0;
    integer           next_reports = 0;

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

    function automatic string bit_name(input integer index);
        case (index)
            0: return "BIAS_EN";
            1: return "RUNA";
            2: return "RUNB";
            3: return "TRACK";
            4: return "FRC";
            5: return "FHI";
            6: return "FLO";
            7: return "TEST";
            8: return "SWAP";
            9: return "DRDY";
            10: return "TDEC";
            default: return $sformatf("DOUT[%0d]", index - 11);
        endcase
    endfunction

    // every output bit, each counted once however often it is unknown
    task automatic sample(input string where);
        logic [WIDTH-1:0] outputs;
        outputs = {DOUT, TDEC, DRDY, SWAP, TEST, FLO, FHI, FRC, TRACK, RUNB, RUNA, BIAS_EN};
        points++;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                $display("%s is %b %s", bit_name(i), outputs[i], where);
                unknown[i] = 1'b1;
            end
    endtask

    // RST_N starts unknown, as at power-up, and falls before the first clock edge
    initial begin
        #(250.0) RST_N = 1'b0;
        #(1.0) sample("just after reset falls");
        #(200.0) sample("before the first clock edge");
        @(posedge CLK) #(20.0) sample("after the first rising edge in reset");
        @(negedge CLK) #(20.0) sample("after the first falling edge in reset");
        @(posedge CLK) #(230.0) RST_N = 1'b1;
        #(1.0) sample("just after reset rises");
        @(negedge CLK) #(20.0) sample("after the first falling edge out of reset");
        @(posedge CLK) #(20.0) sample("after the first rising edge out of reset");
        @(negedge CLK) #(20.0) sample("after the second falling edge out of reset");
        repeat (25) @(posedge CLK);
        #(20.0) sample("a frame after reset");

        // test mode with VTEST at the rail, then back: the frame that starts where TEST falls must
        // give no DRDY, and the frame after it one
        HALT = 1'b1;
        FORCE = 2'b10;
        VTEST = 1.8;
        repeat (4) @(posedge CLK);
        #(20.0) HALT = 1'b0;
        @(posedge CLK);
        repeat (20) begin
            @(posedge CLK) #(20.0);
            stale_reports += DRDY === 1'b1;
        end
        repeat (20) begin
            @(posedge CLK) #(20.0);
            next_reports += DRDY === 1'b1;
        end
        if (stale_reports != 0)
            $display("DRDY came %0d times in the frame that started as test mode ended", stale_reports);
        if (next_reports != 1)
            $display("DRDY came %0d times in the second frame after test mode", next_reports);

        $display("points = %0d", points);
        $display("reset_unknowns = %0d", $countones(unknown));
        $display("failures = %0d", (stale_reports != 0) + (next_reports != 1));
        $finish;
    end

endmodule
