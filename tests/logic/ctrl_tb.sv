`timescale 1ns/1ps

module ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec = 1'b0;
    logic       bias_ok = 1'b0;
    logic       trim_en = 1'b0;
    logic       trim_start = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_in = 5'b01011;
    logic [4:0] trim_code;
    logic       trim_done, trim_error, uv;

    veedaz_ctrl dut (.*);

    always #500 clk = ~clk;

    // divider and latch
    // The tap of code k is above vref when k >= threshold. The latch compares
    // in the second half of a cycle and shows its decision after the next
    // rising edge for the whole cycle.
    int   threshold = 12;
    logic dec_forced = 1'b0;
    logic dec_value = 1'b0;
    logic compared = 1'b0;

    always @(negedge clk)
        compared = int'(trim_code) >= threshold;

    always @(posedge clk)
        dec <= #5 dec_forced ? dec_value : compared;

    // reference model
    logic       m_active;
    int         m_release_edges;
    logic [2:0] m_bias, m_start;
    logic [2:0] m_load;
    int         m_step;
    logic [4:0] m_code, m_saved, m_before;
    logic [4:0] m_decisions;
    logic       m_done, m_error;
    int         m_since_change, m_since_bias;
    logic       m_dec, m_uv;
    int         bit_index;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_active = 1'b0;
            m_release_edges = 0;
            m_bias = '0;
            m_start = '0;
            m_load = '0;
            m_step = -1;
            m_done = 1'b0;
            m_error = 1'b0;
            m_since_change = 0;
            m_since_bias = 0;
        end else if (!m_active) begin
            m_code = trim_in;
            m_release_edges++;
            m_active = m_release_edges == 2;
        end else begin
            m_before = m_code;
            if (m_step >= 0) begin
                if (!m_bias[1]) begin
                    m_code = m_saved;
                    m_step = -1;
                    m_done = 1'b1;
                    m_error = 1'b1;
                end else begin
                    m_step++;
                    if (m_step % 2 == 0) begin
                        bit_index = 5 - m_step / 2;
                        m_decisions[bit_index] = m_dec;
                        m_code[bit_index] = !m_dec;
                        if (bit_index > 0) begin
                            m_code[bit_index - 1] = 1'b1;
                        end else begin
                            m_step = -1;
                            m_done = 1'b1;
                            m_error = m_decisions == 5'b00000 || m_decisions == 5'b11111;
                        end
                    end
                end
            end else if (m_start[1] && !m_start[2] && trim_en && m_bias[1] && m_bias[2]) begin
                m_saved = m_code;
                m_code = 5'b10000;
                m_step = 0;
                m_done = 1'b0;
                m_error = 1'b0;
            end else if (m_load[1] && !m_load[2]) begin
                m_code = trim_in;
            end
            m_since_change = m_code != m_before ? 0 : m_since_change + 1;
            m_since_bias = m_bias[1] ? m_since_bias + 1 : 0;
            m_bias = {m_bias[1:0], bias_ok};
            m_start = {m_start[1:0], trim_start};
            m_load = {m_load[1:0], trim_load};
        end
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n || !m_active) begin
            m_dec = 1'b0;
            m_uv = 1'b1;
        end else begin
            m_dec = dec;
            m_uv = !m_bias[1] || m_step >= 0 || m_since_change < 2 || m_since_bias < 2 || !dec;
        end
    end

    // comparison
    int failures = 0;
    int reported = 0;

    task automatic compare(string where);
        logic [4:0] expected_code;
        int wrong;
        expected_code = m_active ? m_code : trim_in;
        wrong = (trim_code !== expected_code) + (trim_done !== m_done)
              + (trim_error !== m_error) + (uv !== m_uv);
        if (wrong != 0) begin
            failures += wrong;
            if (reported < 20)
                $display("mismatch at %0d ns (%s): code %b/%b done %b/%b error %b/%b uv %b/%b",
                         $time, where, trim_code, expected_code, trim_done, m_done,
                         trim_error, m_error, uv, m_uv);
            reported++;
        end
    endtask

    always @(posedge clk) #200 compare("rise");
    always @(negedge clk) #200 compare("fall");
    always @(negedge rst_n) #10 compare("reset");

    task automatic expect_true(logic condition, string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("check failed at %0d ns: %s", $time, what);
        end
    endtask

    // stimulus, changed a quarter cycle after a rising edge
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #250;
    endtask

    task automatic start_search();
        trim_start = 1'b1;
        cycles(3);
        trim_start = 1'b0;
    endtask

    task automatic search_divider(int k);
        int expected;
        threshold = k;
        dec_forced = 1'b0;
        trim_en = 1'b1;
        start_search();
        cycles(12);
        expected = k == 0 ? 0 : k - 1;
        expect_true(trim_code == expected, $sformatf("search result for threshold %0d", k));
        expect_true(trim_done, "trim_done after search");
        expect_true(trim_error == (expected == 0 || expected == 31), "end stop warning");
        cycles(3);
    endtask

    // one trim_load pulse, trim_in held three cycles from its rise
    task automatic load_word(logic [4:0] word);
        trim_in = word;
        trim_load = 1'b1;
        cycles(3);
        trim_load = 1'b0;
        cycles(2);
    endtask

    // trim_in changed on the same instant as trim_load falls, at an offset after an edge
    task automatic release_word(int offset, logic [4:0] word, logic [4:0] released, string what);
        @(posedge clk) #offset;
        trim_in = word;
        trim_load = 1'b1;
        cycles(3);
        @(posedge clk) #offset;
        trim_load = 1'b0;
        trim_in = released;
        cycles(4);
        expect_true(trim_code == word, what);
    endtask

    int seed = 20240917;
    int idle_code;

    initial begin
        // reset, with trim_in showing through
        #1 rst_n = 1'b0;
        cycles(2);
        expect_true(trim_code == 5'b01011, "trim_in shown in reset");
        trim_in = 5'b10110;
        cycles(1);
        expect_true(trim_code == 5'b10110, "trim_in followed in reset");
        rst_n = 1'b1;
        cycles(3);
        bias_ok = 1'b1;
        cycles(8);
        expect_true(trim_code == 5'b10110, "code kept after reset");

        // searches over the divider, end stops included
        search_divider(12);
        search_divider(0);
        search_divider(32);
        search_divider(1);
        search_divider(31);
        search_divider(16);
        search_divider(17);
        search_divider(5);
        search_divider(2);

        // dec high, then low, through a search
        dec_forced = 1'b1;
        dec_value = 1'b1;
        trim_start = 1'b1;
        cycles(5);
        dec_value = 1'b0;
        trim_start = 1'b0;
        cycles(8);
        expect_true(trim_code == 5'b01111 && !trim_error, "search with dec high, then low");
        dec_value = 1'b1;
        cycles(4);
        dec_forced = 1'b0;
        cycles(3);

        // no search without trim_en
        idle_code = trim_code;
        trim_en = 1'b0;
        threshold = 20;
        start_search();
        cycles(12);
        expect_true(trim_code == idle_code, "trim_start ignored without trim_en");
        trim_en = 1'b1;

        // trim_start around bias_ok rising
        for (int delay = 0; delay < 4; delay++) begin
            bias_ok = 1'b0;
            cycles(6);
            idle_code = trim_code;
            bias_ok = 1'b1;
            if (delay > 0)
                cycles(delay);
            start_search();
            cycles(12);
            if (delay == 0)
                expect_true(trim_code == idle_code && trim_done, "trim_start ignored before bias_ok settles");
        end

        // bias_ok lost in a search
        threshold = 9;
        trim_load = 1'b1;
        trim_in = 5'b00111;
        cycles(4);
        trim_load = 1'b0;
        threshold = 20;
        start_search();
        cycles(2);
        bias_ok = 1'b0;
        cycles(4);
        expect_true(trim_code == 5'b00111, "code restored after bias_ok loss");
        expect_true(trim_error && trim_done, "trim_error after bias_ok loss");
        expect_true(uv, "uv with bias_ok low");
        bias_ok = 1'b1;
        cycles(6);

        // trim_load across the threshold
        threshold = 13;
        load_word(5'b00101);
        cycles(4);
        trim_in = 5'b10101;
        trim_load = 1'b1;
        cycles(3);
        expect_true(trim_code == 5'b10101, "word loaded three edges after trim_load rises");
        cycles(2);
        expect_true(uv, "uv held after a code change");
        cycles(1);
        expect_true(!uv, "uv released after a code change");
        trim_load = 1'b0;
        cycles(2);
        load_word(5'b00101);
        cycles(2);

        // one word per trim_load pulse, trim_in released as trim_load falls
        load_word(5'b01101);
        release_word(250, 5'b11111, 5'b00000, "word released with trim_load falling");
        release_word(1, 5'b01010, 5'b10001, "word released 1 ns after an edge");
        release_word(999, 5'b00110, 5'b11001, "word released 1 ns before an edge");
        trim_in = 5'b10101;
        cycles(4);
        expect_true(trim_code == 5'b00110, "trim_in ignored after trim_load falls");

        // pulses shorter than a cycle
        @(negedge clk) #400;
        trim_in = 5'b10011;
        trim_load = 1'b1;
        #200 trim_load = 1'b0;
        cycles(4);
        expect_true(trim_code == 5'b10011, "200 ns trim_load pulse across an edge taken");
        @(posedge clk) #100;
        trim_in = 5'b11100;
        trim_load = 1'b1;
        #300 trim_load = 1'b0;
        cycles(4);
        expect_true(trim_code == 5'b10011, "300 ns trim_load pulse between edges ignored");
        trim_in = 5'b00000;
        threshold = 7;
        @(negedge clk) #400;
        trim_start = 1'b1;
        #200 trim_start = 1'b0;
        cycles(14);
        expect_true(trim_code == 5'b00110 && trim_done && !trim_error,
                    "200 ns trim_start pulse across an edge starts a search");
        threshold = 20;
        @(posedge clk) #100;
        trim_start = 1'b1;
        #300 trim_start = 1'b0;
        cycles(14);
        expect_true(trim_code == 5'b00110, "300 ns trim_start pulse between edges ignored");

        // trim_load ignored in a search
        threshold = 26;
        start_search();
        trim_in = 5'b00001;
        trim_load = 1'b1;
        cycles(7);
        trim_load = 1'b0;
        cycles(5);
        expect_true(trim_code == 25, "trim_load ignored in a search");
        cycles(2);

        // reset while running, dec high
        threshold = 0;
        cycles(4);
        rst_n = 1'b0;
        trim_in = 5'b01100;
        cycles(3);
        expect_true(uv && !trim_done && !trim_error, "outputs in reset");
        rst_n = 1'b1;
        cycles(12);

        // random inputs, fixed seed
        for (int cycle = 0; cycle < 3000; cycle++) begin
            if ($random(seed) % 40 == 0) bias_ok = ~bias_ok;
            if ($random(seed) % 6 == 0) trim_start = ~trim_start;
            if ($random(seed) % 30 == 0) trim_en = ~trim_en;
            if ($random(seed) % 12 == 0) trim_load = ~trim_load;
            if ($random(seed) % 8 == 0) trim_in = $random(seed);
            if ($random(seed) % 25 == 0) threshold = {$random(seed)} % 34;
            if ($random(seed) % 20 == 0) dec_forced = ~dec_forced;
            if ($random(seed) % 3 == 0) dec_value = $random(seed);
            if ($random(seed) % 300 == 0) rst_n = 1'b0;
            else if (!rst_n && $random(seed) % 3 == 0) rst_n = 1'b1;
            cycles(1);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
