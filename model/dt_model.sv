// ----------------------------------------------------------------------------
// dt_model.sv    real-number model of the ramp delay cell and channels
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Times are in seconds, currents in amperes, voltages in volts. Every
// parameter is fitted from block simulations at one corner by
// model/bench.tcl, which writes them as "name value" lines. Parameters
// of two points can be loaded, the one where the trim runs and the one
// where the outputs switch later, so that supply and temperature can move
// after the trim.

module dt_model;

    // ------------------------------------------------------------------------
    // Parameters of one point
    // ------------------------------------------------------------------------

    localparam int BASE_UNITS = 16;
    localparam int POINTS     = 2;
    localparam int TRIM       = 0;
    localparam int RUN        = 1;

    // ramp delay cell
    real vdd              [POINTS];    // core supply
    real unit_current     [POINTS];    // one DAC unit
    real half_current     [POINTS];    // half unit, on while cal is low
    real ramp_capacitance [POINTS];    // ramp node at trip
    real vref_fraction    [POINTS];    // vref / vdd
    real ramp_offset      [POINTS];    // intercept of the charge fit, see below
    real comp_delay       [POINTS];    // vref crossing to trip, fixed part
    real comp_overdrive   [POINTS];    // vref crossing to trip, slope part

    // edge path
    real clk_to_start     [POINTS];    // trim, clk rise to start
    real capture          [POINTS];    // latest trip after the clk fall that dec still takes
    real pwm_rise_start   [POINTS];    // pwm rise to start
    real pwm_fall_start   [POINTS];    // pwm fall to start
    real trip_to_hs_in    [POINTS];    // trip to hs_in rise, PWM rise
    real trip_to_ls_in    [POINTS];    // trip to ls_in rise, PWM fall
    real pwm_to_ls_off    [POINTS];    // pwm rise to ls_in fall
    real pwm_to_hs_off    [POINTS];    // pwm fall to hs_in fall

    // channel, shifter input at 50 % to output at 50 % of vddh
    real channel_on       [POINTS];
    real channel_off      [POINTS];

    // Mismatch, one sigma. sigma_unit is the kit's threshold and gain-factor
    // coefficients of the lv PMOS for the unit source's W L, the threshold
    // term weighted by the gm / Id of the DAC run (model/current.sp), and
    // sigma_half the same for the summed area of the half unit's two series
    // sources. sigma_offset is the spread of the static trip level over 8
    // runs with the kit's mismatch models (model/offset.sp), comparator and
    // divider together. sigma_on, sigma_off and rho_on_off come from 8 such
    // runs of one channel (tb/chain.sp).
    real sigma_unit;                   // relative, one DAC unit
    real sigma_half;                   // relative, the half unit
    real sigma_offset;                 // comparator and divider, at the input
    real sigma_on;                     // channel turn-on delay
    real sigma_off;                    // channel turn-off delay
    real rho_on_off;                   // correlation of both in one channel

    // ------------------------------------------------------------------------
    // One mismatch draw
    // ------------------------------------------------------------------------

    // unit k of the code groups: 16 + k, group 16 holds units 16 to 31,
    // group 8 units 32 to 39, and so on down to group 1 at unit 46
    real unit  [BASE_UNITS + 31];
    real half;
    real offset;
    real hs_on, hs_off, ls_on, ls_off;

    task automatic nominal;
        for (int k = 0; k < BASE_UNITS + 31; k++) unit[k] = 1.0;
        half   = 1.0;
        offset = 0.0;
        hs_on  = 0.0;
        hs_off = 0.0;
        ls_on  = 0.0;
        ls_off = 0.0;
    endtask

    // one fixed-seed sequence of draws, restarted by start_draws
    integer seed = 1;

    task automatic start_draws(input integer first);
        seed = first;
    endtask

    function automatic real gauss;
        return $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // unit, offset and channel terms are independent; turn-on and turn-off
    // of one channel share the correlation of its shifter and driver
    task automatic draw;
        real a, b;
        for (int k = 0; k < BASE_UNITS + 31; k++) unit[k] = 1.0 + sigma_unit * gauss();
        half   = 1.0 + sigma_half * gauss();
        offset = sigma_offset * gauss();
        a = gauss();
        b = gauss();
        hs_on  = sigma_on  * a;
        hs_off = sigma_off * (rho_on_off * a + $sqrt(1.0 - rho_on_off * rho_on_off) * b);
        a = gauss();
        b = gauss();
        ls_on  = sigma_on  * a;
        ls_off = sigma_off * (rho_on_off * a + $sqrt(1.0 - rho_on_off * rho_on_off) * b);
    endtask

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    // DAC current, the base units and the selected binary groups, and the
    // half unit once cal is low
    function automatic real dac_current(input int point, input logic [4:0] code, input logic cal);
        real units;
        int  first;
        units = 0.0;
        for (int k = 0; k < BASE_UNITS; k++) units += unit[k];
        first = BASE_UNITS;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            for (int k = 0; k < (1 << bit_index); k++)
                if (code[bit_index]) units += unit[first + k];
            first += 1 << bit_index;
        end
        return units * unit_current[point] + (cal ? 0.0 : half * half_current[point]);
    endfunction

    // start to trip: t = t0 + Cr (vref + offset) / I + tc + kc / sqrt(I / Cr)
    // The offset t0 takes up the reset switch's release, its charge and the
    // DAC's output conductance, so it can be negative. The comparator is
    // slower on a slower ramp, by the inverse root of the slope.
    function automatic real ramp_delay(input int point, input logic [4:0] code, input logic cal);
        real vref, current;
        vref    = vref_fraction[point] * vdd[point] + offset;
        current = dac_current(point, code, cal);
        return ramp_offset[point]
             + ramp_capacitance[point] * vref / current
             + comp_delay[point]
             + comp_overdrive[point] / $sqrt(current / ramp_capacitance[point]);
    endfunction

    // dec is high when trip lands before the decision latch closes, so the
    // ramp was too fast and the trial bit is cleared
    function automatic logic decision(input logic [4:0] code, input real high_time);
        return clk_to_start[TRIM] + ramp_delay(TRIM, code, 1'b1) < high_time + capture[TRIM];
    endfunction

    // low side off to high side on, PWM rising
    function automatic real dead_rise(input logic [4:0] code);
        real on_at, off_at;
        on_at  = pwm_rise_start[RUN] + ramp_delay(RUN, code, 1'b0) + trip_to_hs_in[RUN]
               + channel_on[RUN] + hs_on;
        off_at = pwm_to_ls_off[RUN] + channel_off[RUN] + ls_off;
        return on_at - off_at;
    endfunction

    // high side off to low side on, PWM falling
    function automatic real dead_fall(input logic [4:0] code);
        real on_at, off_at;
        on_at  = pwm_fall_start[RUN] + ramp_delay(RUN, code, 1'b0) + trip_to_ls_in[RUN]
               + channel_on[RUN] + ls_on;
        off_at = pwm_to_hs_off[RUN] + channel_off[RUN] + hs_off;
        return on_at - off_at;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter files
    // ------------------------------------------------------------------------

    // Every name must be found, so a file that misses one stops the run.
    // A name given twice counts once.
    localparam int NAMES = 24;

    task automatic load(input int point, input string path);
        integer            handle, count, index;
        string             line;
        reg [8*40:1]       name;
        real               value;
        logic [NAMES-1:0]  seen;
        seen = '0;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "dt_model: cannot open %s", path);
        while ($fgets(line, handle)) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2 || line.substr(0, 0) == "#") continue;
            index = 0;
            case (name)
                "vdd":              begin vdd[point]              = value; index = 1;  end
                "unit_current":     begin unit_current[point]     = value; index = 2;  end
                "half_current":     begin half_current[point]     = value; index = 3;  end
                "ramp_capacitance": begin ramp_capacitance[point] = value; index = 4;  end
                "vref_fraction":    begin vref_fraction[point]    = value; index = 5;  end
                "ramp_offset":      begin ramp_offset[point]      = value; index = 6;  end
                "comp_delay":       begin comp_delay[point]       = value; index = 7;  end
                "comp_overdrive":   begin comp_overdrive[point]   = value; index = 8;  end
                "clk_to_start":     begin clk_to_start[point]     = value; index = 9;  end
                "capture":          begin capture[point]          = value; index = 10; end
                "pwm_rise_start":   begin pwm_rise_start[point]   = value; index = 11; end
                "pwm_fall_start":   begin pwm_fall_start[point]   = value; index = 12; end
                "trip_to_hs_in":    begin trip_to_hs_in[point]    = value; index = 13; end
                "trip_to_ls_in":    begin trip_to_ls_in[point]    = value; index = 14; end
                "pwm_to_ls_off":    begin pwm_to_ls_off[point]    = value; index = 15; end
                "pwm_to_hs_off":    begin pwm_to_hs_off[point]    = value; index = 16; end
                "channel_on":       begin channel_on[point]       = value; index = 17; end
                "channel_off":      begin channel_off[point]      = value; index = 18; end
                "sigma_unit":       begin sigma_unit              = value; index = 19; end
                "sigma_half":       begin sigma_half              = value; index = 20; end
                "sigma_offset":     begin sigma_offset            = value; index = 21; end
                "sigma_on":         begin sigma_on                = value; index = 22; end
                "sigma_off":        begin sigma_off               = value; index = 23; end
                "rho_on_off":       begin rho_on_off              = value; index = 24; end
                default: ;
            endcase
            if (index > 0) seen[index - 1] = 1'b1;
        end
        $fclose(handle);
        if (!(&seen))
            $fatal(1, "dt_model: %s holds %0d of the %0d parameters", path, $countones(seen), NAMES);
    endtask

    initial nominal();

endmodule
