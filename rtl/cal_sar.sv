// ----------------------------------------------------------------------------
// cal_sar.sv    dead-time trim, successive approximation
// ----------------------------------------------------------------------------

module cal_sar (
    input  logic       clk,
    input  logic       rst,
    input  logic       dec,
    output logic [4:0] code,
    output logic       cal,
    output logic       done,
    output logic       at_limit
);

    // Reset synchroniser
    // rst comes from outside, so it clears everything at once and is released
    // on the second rising edge after it falls.
    logic [1:0] rst_sync;
    logic       rst_core;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) rst_sync <= 2'b11;
        else     rst_sync <= {rst_sync[0], 1'b0};
    end

    assign rst_core = rst_sync[1];

    // Search, MSB first
    // trial is one-hot on the bit under test and empty before the first trial
    // and after the last. A high dec means the ramp was too fast, so the bit
    // is cleared. cal is decoded from done, so every register resets to zero
    // and a zero-initialised model starts in the reset state. at_limit rises
    // with done when the search ends on code 0 or 31, where the range is used
    // up (bias missing, clock far off).
    logic [4:0] trial;
    logic [4:0] kept;

    assign kept = dec ? (code & ~trial) : code;
    assign cal  = ~done;

    always_ff @(posedge clk or posedge rst_core) begin
        if (rst_core) begin
            code     <= 5'b00000;
            trial    <= 5'b00000;
            done     <= 1'b0;
            at_limit <= 1'b0;
        end else if (!done) begin
            if (trial == 5'b00000) begin
                trial <= 5'b10000;
                code  <= 5'b10000;
            end else begin
                trial <= trial >> 1;
                code  <= kept | (trial >> 1);
                if (trial == 5'b00001) begin
                    done     <= 1'b1;
                    at_limit <= (kept == 5'b00000) || (kept == 5'b11111);
                end
            end
        end
    end

endmodule
