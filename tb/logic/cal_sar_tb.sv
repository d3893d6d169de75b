// ----------------------------------------------------------------------------
// cal_sar_tb.sv    trim search against the model, every corner
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// +corners=FILE names a list of "corner path" lines, one model parameter
// file for each corner. Figures are printed as "name = value" lines.

module cal_sar_tb;

    dt_model model ();

    // ------------------------------------------------------------------------
    // Clock, reset and the search
    // ------------------------------------------------------------------------

    // The search runs on the falling clock edge delayed, by 1 ns here and by
    // 1.4 to 3.4 ns in the circuit, and dec is taken at the falling edge from
    // the code that the ramp has just run with. The high time only changes
    // while rst is held.
    localparam int MODEL  = 0;
    localparam int FIXED  = 1;
    localparam int RANDOM = 2;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       dec = 1'b0;
    logic       level = 1'b0;
    logic       noise_bit = 1'b0;
    logic       sar_clk;
    logic       sar_dec;
    logic [4:0] code;
    logic       cal;
    logic       done;
    logic       at_limit;
    int         source = MODEL;
    real        high_ns = 10.0;
    real        low_ns = 10.0;
    real        high_time = 10.0e-9;

    assign #1 sar_clk = ~clk;
    assign sar_dec = source == MODEL ? dec : source == FIXED ? level : noise_bit;

    cal_sar sar (
        .clk      (sar_clk),
        .rst      (rst),
        .dec      (sar_dec),
        .code     (code),
        .cal      (cal),
        .done     (done),
        .at_limit (at_limit)
    );

    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #(high_ns);
            clk = 1'b0;
            #(low_ns);
        end
    end

    always @(negedge clk) dec <= model.decision(code, high_time);

    // random dec
    integer noise = 11;

    always @(clk) noise_bit <= $random(noise);

    // ------------------------------------------------------------------------
    // Tallies
    // ------------------------------------------------------------------------

    localparam int CODE   = 0;
    localparam int LENGTH = 1;
    localparam int HOLD   = 2;
    localparam int CAL    = 3;
    localparam int RESET  = 4;
    localparam int RANGE  = 5;
    localparam int LIMIT  = 6;
    localparam int KINDS  = 7;
    localparam int SHOWN  = 10;

    int checks   [KINDS];
    int failures [KINDS];
    int nonmonotonic;
    int skipped;
    int searches;
    int lowest_best;
    int highest_best;

    function automatic string kind_name(input int kind);
        case (kind)
            CODE:    return "code";
            LENGTH:  return "length";
            HOLD:    return "hold";
            CAL:     return "cal";
            RESET:   return "reset";
            LIMIT:   return "limit";
            default: return "range";
        endcase
    endfunction

    // Only the first few failures of a kind are printed, because a slip in
    // the search fails most of the several thousand searches.
    task automatic check(input int kind, input bit good, input string what);
        checks[kind]++;
        if (!good) begin
            failures[kind]++;
            if (failures[kind] <= SHOWN) $display("FAIL %s: %s", kind_name(kind), what);
        end
    endtask

    // cal against done
    bit watching = 0;

    always @(clk)
        if (watching)
            check(CAL, done !== 1'bx && done !== 1'bz && cal === ~done,
                  $sformatf("at %.1f ns cal %b with done %b", $realtime, cal, done));

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    // The low phase fills the 20 ns period but never drops below 10 ns, so a
    // 30 ns high time runs in a 40 ns period.
    task automatic set_clock(input real ns);
        high_ns   = ns;
        low_ns    = ns > 10.0 ? 10.0 : 20.0 - ns;
        high_time = ns * 1.0e-9;
    endtask

    task automatic restart(input real ns, input string label);
        rst = 1'b1;
        set_clock(ns);
        repeat (3) @(posedge clk);
        check(RESET, code === 5'd0 && cal === 1'b1 && done === 1'b0,
              $sformatf("%s: code %b cal %b done %b with rst held", label, code, cal, done));
        #(high_ns + low_ns / 2.0) rst = 1'b0;
    endtask

    // rising clock edges after the release up to done
    task automatic finish(input string label, output logic [4:0] trimmed, output int cycles);
        cycles = 0;
        while (cycles < 200) begin
            @(posedge clk);
            if (done) break;
            cycles++;
        end
        check(LENGTH, done === 1'b1 && cycles <= 64,
              $sformatf("%s: done %b after %0d rising edges", label, done, cycles));
        trimmed = code;
        check(LIMIT, at_limit === (trimmed == 5'd0 || trimmed == 5'd31),
              $sformatf("%s: at_limit %b with code %0d", label, at_limit, trimmed));
        searches++;
    endtask

    // code and done must not move under a random dec once the search is over
    task automatic hold(input logic [4:0] trimmed, input string label);
        int previous;
        previous = source;
        source = RANDOM;
        for (int cycle = 1; cycle <= 24; cycle++) begin
            @(posedge clk);
            check(HOLD, code === trimmed && done === 1'b1,
                  $sformatf("%s: %0d cycles after done, code %0d done %b, trimmed %0d",
                            label, cycle, code, done, trimmed));
        end
        source = previous;
    endtask

    task automatic search(input real ns, input string label, output logic [4:0] trimmed);
        int cycles;
        restart(ns, label);
        finish(label, trimmed, cycles);
        hold(trimmed, label);
    endtask

    // The search must find the largest code whose decision is low, or 0 when
    // every decision is high, as long as dec rises with code.
    task automatic best_code(input real ns, output int best, output bit monotonic,
                             output int lows);
        logic previous, current;
        best = 0;
        lows = 0;
        monotonic = 1'b1;
        previous = 1'b0;
        for (int value = 0; value < 32; value++) begin
            current = model.decision(value[4:0], ns * 1.0e-9);
            if (!current) begin
                best = value;
                lows++;
            end
            if (previous && !current) monotonic = 1'b0;
            previous = current;
        end
    endtask

    // one instance of the model at one high time
    task automatic trim_instance(input string label, input real ns, inout bit irregular);
        logic [4:0] trimmed;
        int         best, lows;
        bit         monotonic;
        best_code(ns, best, monotonic, lows);
        if (best < lowest_best) lowest_best = best;
        if (best > highest_best) highest_best = best;
        search(ns, label, trimmed);
        if (!monotonic) begin
            irregular = 1'b1;
            skipped++;
            if (skipped <= SHOWN)
                $display("note: %s: decision not monotonic in code, code check left out", label);
        end else begin
            check(CODE, trimmed === best[4:0],
                  $sformatf("%s: trimmed %0d, best %0d", label, trimmed, best));
        end
    endtask

    // reset asserted after a given number of rising edges and a delay
    task automatic interrupt(input string corner, input int edges, input real delay);
        logic [4:0] trimmed;
        int         best, lows, cycles;
        bit         monotonic;
        string      label;
        label = $sformatf("%s reset after %0d edges and %.1f ns", corner, edges, delay);
        best_code(10.0, best, monotonic, lows);
        restart(10.0, label);
        repeat (edges) @(posedge clk);
        #(delay) rst = 1'b1;
        #0.1;
        check(RESET, code === 5'd0 && cal === 1'b1 && done === 1'b0,
              $sformatf("%s: code %b cal %b done %b", label, code, cal, done));
        restart(10.0, label);
        finish(label, trimmed, cycles);
        check(RESET, trimmed === best[4:0],
              $sformatf("%s: trimmed %0d after the new search, best %0d", label, trimmed, best));
    endtask

    // ends of the code range from the model
    task automatic range_model(input string corner, input real ns, input int expected);
        logic [4:0] trimmed;
        int         best, lows;
        bit         monotonic;
        string      label;
        label = $sformatf("%s nominal at %.1f ns", corner, ns);
        best_code(ns, best, monotonic, lows);
        check(RANGE, lows == (expected == 31 ? 32 : 0),
              $sformatf("%s: %0d of 32 decisions low, so the high time misses the end", label, lows));
        search(ns, label, trimmed);
        check(RANGE, trimmed === expected[4:0],
              $sformatf("%s: trimmed %0d, expected %0d", label, trimmed, expected));
    endtask

    // ends of the code range with dec held
    task automatic range_fixed(input logic held, input int expected);
        logic [4:0] trimmed;
        string      label;
        label = $sformatf("dec held at %b", held);
        source = FIXED;
        level = held;
        search(10.0, label, trimmed);
        check(RANGE, trimmed === expected[4:0],
              $sformatf("%s: trimmed %0d, expected %0d", label, trimmed, expected));
        source = MODEL;
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    localparam int DRAWS = 300;

    real    high_times [3] = '{10.0, 9.6, 10.4};
    string  list_file, line, name, path;
    string  corners [$];
    string  paths   [$];
    integer handle, count, total;
    bit     irregular;

    initial begin
        if (!$value$plusargs("corners=%s", list_file)) $fatal(1, "cal_sar_tb: no +corners=FILE");
        handle = $fopen(list_file, "r");
        if (handle == 0) $fatal(1, "cal_sar_tb: cannot open %s", list_file);
        while ($fgets(line, handle)) begin
            count = $sscanf(line, "%s %s", name, path);
            if (count == 2) begin
                corners.push_back(name);
                paths.push_back(path);
            end
        end
        $fclose(handle);
        if (corners.size() == 0) $fatal(1, "cal_sar_tb: no corner in %s", list_file);

        @(posedge clk);
        watching = 1;

        for (int corner = 0; corner < corners.size(); corner++) begin
            $display("corner %s from %s", corners[corner], paths[corner]);
            model.load(0, paths[corner]);
            model.load(1, paths[corner]);

            // nominal and mismatch draws
            lowest_best = 31;
            highest_best = 0;
            model.nominal();
            irregular = 1'b0;
            foreach (high_times[h])
                trim_instance($sformatf("%s nominal at %.1f ns", corners[corner], high_times[h]),
                              high_times[h], irregular);
            if (irregular) nonmonotonic++;
            model.start_draws(1 + 1000 * corner);
            for (int draw = 0; draw < DRAWS; draw++) begin
                model.draw();
                irregular = 1'b0;
                foreach (high_times[h])
                    trim_instance($sformatf("%s draw %0d at %.1f ns", corners[corner], draw,
                                            high_times[h]), high_times[h], irregular);
                if (irregular) nonmonotonic++;
            end
            $display("corner %s: best codes %0d to %0d over %0d instances",
                     corners[corner], lowest_best, highest_best, DRAWS + 1);

            // ends of the range
            model.nominal();
            range_model(corners[corner], 3.0, 31);
            range_model(corners[corner], 30.0, 0);

            // reset in the middle of a search
            for (int edges = 0; edges <= 11; edges++) begin
                interrupt(corners[corner], edges, 3.3);
                interrupt(corners[corner], edges, 14.7);
            end
        end

        range_fixed(1'b0, 31);
        range_fixed(1'b1, 0);

        watching = 0;
        total = 0;
        $display("corners = %0d", corners.size());
        $display("searches = %0d", searches);
        $display("nonmonotonic_draws = %0d", nonmonotonic);
        $display("code_checks_left_out = %0d", skipped);
        for (int kind = 0; kind < KINDS; kind++) begin
            $display("%s_checks = %0d", kind_name(kind), checks[kind]);
            $display("%s_failures = %0d", kind_name(kind), failures[kind]);
            total += failures[kind];
        end
        $display("failures = %0d", total);
        $finish;
    end

endmodule
