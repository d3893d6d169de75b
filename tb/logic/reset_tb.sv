// ----------------------------------------------------------------------------
// reset_tb.sv    cal_sar outputs known from reset onwards
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Every case holds its own cal_sar, so each one starts uninitialised, with
// every register at x. Figures are printed as "name = value" lines.

module reset_tb;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // clock while rst is asserted
    localparam int  RUNNING_HIGH    = 0;      // rst rises in the high phase
    localparam int  RUNNING_LOW     = 1;      // rst rises in the low phase
    localparam int  STOPPED_LOW     = 2;
    localparam int  STOPPED_HIGH    = 3;
    localparam int  UNSTARTED       = 4;      // clock still at x
    localparam int  EARLY_LOW       = 5;      // rst released before the clock starts
    localparam int  EARLY_HIGH      = 6;
    localparam int  EARLY_UNSTARTED = 7;
    localparam int  CLOCKS          = 8;

    localparam int  CASES           = 3 * CLOCKS;
    localparam int  SHOWN           = 10;
    localparam real START           = 100.0;  // stopped clocks start, ns
    localparam int  AFTER           = 60;     // cycles after the first trial

    int checks;
    int failures;
    int finished;

    function automatic string clock_name(input int clock);
        case (clock)
            RUNNING_HIGH:    return "clock running, rst rises in the high phase";
            RUNNING_LOW:     return "clock running, rst rises in the low phase";
            STOPPED_LOW:     return "clock stopped low";
            STOPPED_HIGH:    return "clock stopped high";
            UNSTARTED:       return "clock at x";
            EARLY_LOW:       return "clock stopped low through the whole reset";
            EARLY_HIGH:      return "clock stopped high through the whole reset";
            default:         return "clock at x through the whole reset";
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN) $display("FAIL %s", what);
    endtask

    // ------------------------------------------------------------------------
    // One uninitialised design for each case
    // ------------------------------------------------------------------------

    for (genvar index = 0; index < CASES; index++) begin : scenario

        localparam int  CLOCK  = index / 3;
        localparam int  LEVEL  = index % 3;    // dec before the first trial: 0, 1, x
        localparam int  TARGET = 3 + (5 * index) % 27;
        localparam bit  RUNS   = CLOCK == RUNNING_HIGH || CLOCK == RUNNING_LOW;
        localparam bit  EARLY  = CLOCK >= EARLY_LOW;
        localparam real ASSERT = CLOCK == RUNNING_LOW ? 41.3 : 33.7;

        logic       clk;
        logic       rst;
        logic       dec;
        logic       sar_clk;
        logic [4:0] code;
        logic       cal;
        logic       done;
        logic       at_limit;
        bit         armed = 0;
        bit         stand_in = 0;
        string      label;

        assign #1 sar_clk = ~clk;

        cal_sar sar (
            .clk      (sar_clk),
            .rst      (rst),
            .dec      (dec),
            .code     (code),
            .cal      (cal),
            .done     (done),
            .at_limit (at_limit)
        );

        // clock
        initial begin
            if (RUNS) begin
                clk = 1'b0;
                #5;
            end else begin
                if (CLOCK == STOPPED_LOW || CLOCK == EARLY_LOW) clk = 1'b0;
                if (CLOCK == STOPPED_HIGH || CLOCK == EARLY_HIGH) clk = 1'b1;
                #(START);
            end
            forever begin
                clk = 1'b1;
                #10;
                clk = 1'b0;
                #10;
            end
        end

        // stand-in decision, high above the target code
        always @(negedge clk) if (stand_in) dec <= code > TARGET;

        // Each output gets its own $isunknown, because Icarus 13 reports a
        // concatenation such as {code, cal} as unknown when every bit is known.
        task automatic look(input string when);
            checks++;
            if ($isunknown(code) || $isunknown(cal) || $isunknown(done) || $isunknown(at_limit))
                fail($sformatf("%s, %s: code %b cal %b done %b at_limit %b", label, when, code, cal, done, at_limit));
        endtask

        // outputs at every clock edge
        always @(clk or sar_clk) if (armed) look($sformatf("edge at %.1f ns", $realtime));

        // reset, release and the search
        initial begin
            label = $sformatf("case %0d (%s, dec %s)", index, clock_name(CLOCK),
                              LEVEL == 0 ? "0" : LEVEL == 1 ? "1" : "x");
            dec = LEVEL == 0 ? 1'b0 : LEVEL == 1 ? 1'b1 : 1'bx;

            #(ASSERT) rst = 1'b1;
            #0.1;
            armed = 1;
            look("just after rst rose");

            // The stopped clock gives no edge, so the outputs are looked at
            // every 10 ns until it starts.
            if (!RUNS) begin
                while ($realtime < START - 10.0) begin
                    #10;
                    if (EARLY && $realtime > 60.0) rst = 1'b0;
                    look($sformatf("clock stopped, %.1f ns", $realtime));
                end
            end

            if (!EARLY) begin
                repeat (3) @(posedge clk);
                #15 rst = 1'b0;
            end

            // dec is driven from the stand-in once the first trial is set
            for (int cycle = 0; cycle < 20 && code !== 5'b10000; cycle++) @(posedge clk);
            if (code !== 5'b10000) fail($sformatf("%s: no first trial", label));
            stand_in = 1;

            repeat (AFTER) @(posedge clk);
            armed = 0;
            finished++;
        end

    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    initial begin
        wait (finished == CASES);
        $display("reset_cases = %0d", CASES);
        $display("unknown_checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
