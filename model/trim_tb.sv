// ----------------------------------------------------------------------------
// trim_tb.sv    cal_sar against the model, nominal and mismatch draws
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Plusargs: +trim=FILE (parameters where the trim runs), +run=FILE (where
// the outputs switch, default the same), +draws=N, +seed=N and +high=NS
// (clock high time). Figures are printed as "name = value" lines.

module trim_tb;

    dt_model model ();

    // ------------------------------------------------------------------------
    // Clock, reset and the search
    // ------------------------------------------------------------------------

    // The search runs on the falling clock edge delayed, by 1 ns here and by
    // 1.4 to 3.4 ns in the circuit, and dec is taken at the falling edge from
    // the code that the ramp has just run with.
    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       dec = 1'b0;
    logic       sar_clk;
    logic [4:0] code;
    logic       cal;
    logic       done;
    real        high_time;

    assign #1 sar_clk = ~clk;

    cal_sar sar (
        .clk      (sar_clk),
        .rst      (rst),
        .dec      (dec),
        .code     (code),
        .cal      (cal),
        .done     (done),
        .at_limit ()
    );

    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #10;
            clk = 1'b0;
            #10;
        end
    end

    always @(negedge clk) dec <= model.decision(code, high_time);

    // reset, release between edges, and count rising clock edges to done
    task automatic trim(output logic [4:0] trimmed, output int cycles);
        rst = 1'b1;
        repeat (3) @(posedge clk);
        #15 rst = 1'b0;
        cycles = 0;
        while (cycles < 200) begin
            @(posedge clk);
            if (done) break;
            cycles++;
        end
        @(negedge clk);
        trimmed = code;
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    string       trim_file, run_file;
    integer      draws, seed;
    real         high_ns;
    logic [4:0]  trimmed;
    int          cycles;
    real         rise, fall, worst_error;
    real         sum_rise, sum_fall, square_rise, square_fall;
    real         low, high, mean_rise, mean_fall, sigma_rise, sigma_fall;
    int          good, worst_cycles;

    initial begin
        if (!$value$plusargs("trim=%s", trim_file)) $fatal(1, "trim_tb: no +trim=FILE");
        if (!$value$plusargs("run=%s", run_file)) run_file = trim_file;
        if (!$value$plusargs("draws=%d", draws)) draws = 2000;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("high=%f", high_ns)) high_ns = 10.0;
        high_time = high_ns * 1.0e-9;
        model.load(0, trim_file);
        model.load(1, run_file);

        // nominal instance
        model.nominal();
        trim(trimmed, cycles);
        rise = model.dead_rise(trimmed);
        fall = model.dead_fall(trimmed);
        $display("code = %0d", trimmed);
        $display("cycles = %0d", cycles);
        $display("dead_rise_ns = %.4f", rise * 1.0e9);
        $display("dead_fall_ns = %.4f", fall * 1.0e9);
        $display("ramp_delay_ns = %.4f", model.ramp_delay(1, trimmed, 1'b0) * 1.0e9);
        $display("half_step_ns = %.4f",
                 (model.ramp_delay(1, trimmed, 1'b1) - model.ramp_delay(1, trimmed, 1'b0)) * 1.0e9);
        // vref follows a 10 % higher supply after the trim, all else held
        model.vdd[1] = 1.1 * model.vdd[1];
        $display("vref_drift_ns = %.4f", (model.dead_rise(trimmed) - rise) * 1.0e9);
        model.vdd[1] = model.vdd[1] / 1.1;
        $display("code_step_ns = %.4f",
                 (model.ramp_delay(1, trimmed == 0 ? 5'd0 : trimmed - 5'd1, 1'b0)
                  - model.ramp_delay(1, trimmed == 0 ? 5'd1 : trimmed, 1'b0)) * 1.0e9);

        // mismatch draws, dead time 8 to 12 ns on both edges and no overlap
        good = 0;
        worst_cycles = 0;
        sum_rise = 0.0;
        sum_fall = 0.0;
        square_rise = 0.0;
        square_fall = 0.0;
        low = 1.0;
        high = -1.0;
        model.start_draws(seed);
        for (int n = 0; n < draws; n++) begin
            model.draw();
            trim(trimmed, cycles);
            rise = model.dead_rise(trimmed);
            fall = model.dead_fall(trimmed);
            if (rise >= 8.0e-9 && rise <= 12.0e-9 && fall >= 8.0e-9 && fall <= 12.0e-9
                && rise > 0.0 && fall > 0.0 && done)
                good++;
            if (cycles > worst_cycles) worst_cycles = cycles;
            sum_rise += rise;
            sum_fall += fall;
            square_rise += rise * rise;
            square_fall += fall * fall;
            if (rise < low) low = rise;
            if (fall < low) low = fall;
            if (rise > high) high = rise;
            if (fall > high) high = fall;
        end

        if (draws > 1) begin
            mean_rise = sum_rise / draws;
            mean_fall = sum_fall / draws;
            sigma_rise = $sqrt((square_rise - draws * mean_rise * mean_rise) / (draws - 1));
            sigma_fall = $sqrt((square_fall - draws * mean_fall * mean_fall) / (draws - 1));
            $display("draws = %0d", draws);
            $display("yield_pct = %.2f", 100.0 * good / draws);
            $display("mean_rise_ns = %.4f", mean_rise * 1.0e9);
            $display("mean_fall_ns = %.4f", mean_fall * 1.0e9);
            $display("sigma_rise_ns = %.4f", sigma_rise * 1.0e9);
            $display("sigma_fall_ns = %.4f", sigma_fall * 1.0e9);
            $display("dead_lowest_ns = %.4f", low * 1.0e9);
            $display("dead_highest_ns = %.4f", high * 1.0e9);
            $display("draw_cycles = %0d", worst_cycles);
        end
        $finish;
    end

endmodule
