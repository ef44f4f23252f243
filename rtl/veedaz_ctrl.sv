`timescale 1ns/1ps

module veedaz_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       bias_ok,
    input  logic       trim_en,
    input  logic       trim_start,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    output logic [4:0] trim_code,
    output logic       trim_done,
    output logic       trim_error,
    output logic       uv
);

    // reset synchroniser, asserted at once and released on a clock edge
    logic [1:0] reset_pipe;
    logic       active;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign active = reset_pipe[1];

    // input synchronisers
    // trim_en and trim_in are held for three cycles after trim_start or
    // trim_load rises, so they are used without synchronisers.
    logic bias_meta, bias_sync, bias_prev;
    logic start_meta, start_sync, start_prev;
    logic load_meta, load_sync, load_prev;

    always_ff @(posedge clk or negedge active)
        if (!active) begin
            {bias_meta, bias_sync, bias_prev} <= 3'b000;
            {start_meta, start_sync, start_prev} <= 3'b000;
            {load_meta, load_sync, load_prev} <= 3'b000;
        end else begin
            {bias_meta, bias_sync, bias_prev} <= {bias_ok, bias_meta, bias_sync};
            {start_meta, start_sync, start_prev} <= {trim_start, start_meta, start_sync};
            {load_meta, load_sync, load_prev} <= {trim_load, load_meta, load_sync};
        end

    // comparator decision, taken mid-cycle while the latch holds
    logic dec_sample;
    logic force_uv;

    always_ff @(negedge clk or negedge active)
        if (!active) begin
            dec_sample <= 1'b0;
            uv <= 1'b1;
        end else begin
            dec_sample <= dec;
            uv <= force_uv | ~dec;
        end

    // binary search, one bit every two cycles
    logic [4:0] code, code_next, saved, trial, trial_next;
    logic       phase, phase_next, done_next, error_next;
    logic       searching, start, load;
    logic [1:0] hold;

    assign searching = |trial;
    assign start = start_sync & ~start_prev & trim_en & bias_sync & bias_prev & ~searching;

    // trim_in is taken once per trim_load pulse, so a word released as
    // trim_load falls never reaches the code
    assign load = load_sync & ~load_prev;

    always_comb begin
        code_next = code;
        trial_next = trial;
        phase_next = 1'b0;
        done_next = trim_done;
        error_next = trim_error;
        if (searching) begin
            if (!bias_sync) begin
                code_next = saved;
                trial_next = 5'b00000;
                done_next = 1'b1;
                error_next = 1'b1;
            end else if (phase) begin
                code_next = (code & ~(trial & {5{dec_sample}})) | (trial >> 1);
                trial_next = trial >> 1;
                if (trial == 5'b00001) begin
                    done_next = 1'b1;
                    error_next = code_next == 5'b00000 || code_next == 5'b11111;
                end
            end else begin
                phase_next = 1'b1;
            end
        end else if (start) begin
            code_next = 5'b10000;
            trial_next = 5'b10000;
            done_next = 1'b0;
            error_next = 1'b0;
        end else if (load) begin
            code_next = trim_in;
        end
    end

    // the code register has no reset and loads trim_in on every edge in reset
    always_ff @(posedge clk)
        code <= active ? code_next : trim_in;

    always_ff @(posedge clk)
        if (start)
            saved <= code;

    always_ff @(posedge clk or negedge active)
        if (!active) begin
            trial <= 5'b00000;
            phase <= 1'b0;
            trim_done <= 1'b0;
            trim_error <= 1'b0;
        end else begin
            trial <= trial_next;
            phase <= phase_next;
            trim_done <= done_next;
            trim_error <= error_next;
        end

    // uv stays asserted two cycles after a code change or bias_ok rising
    always_ff @(posedge clk or negedge active)
        if (!active)
            hold <= 2'd2;
        else if (code_next != code || !bias_sync)
            hold <= 2'd2;
        else if (hold != 2'd0)
            hold <= hold - 2'd1;

    assign force_uv = ~bias_sync | searching | (hold != 2'd0);

    // trim_in shows through while in reset
    assign trim_code = active ? code : trim_in;

endmodule
