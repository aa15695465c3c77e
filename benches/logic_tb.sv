`timescale 1ns / 1ps

module logic_tb;

    // CONSTANTS
    localparam real LSB            = 0.0038;     // duty per code of the default table
    localparam real MV_PER_LSB     = 0.38 * 11.05;  // sensed mean per code of the default table
    localparam real RESIDUAL_LIMIT = 0.75 * LSB;
    localparam real UI             = 1.25;
    localparam int  TRAIN_LIMIT    = 20000;      // clk200 cycles allowed for one training
    localparam int  BIAS_CYCLES    = 128;
    localparam int  RUN_LIMIT      = 2000000;    // clk200 cycles for the whole bench
    localparam int  PHASE_SEARCH   = 2;          // dcc_loop phase
    localparam int  STATE_FAULT    = 4;          // sequencer state

    localparam int  START_RUNNING  = 0;          // training already started
    localparam int  START_RESET    = 1;
    localparam int  START_RESTART  = 2;

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_FFE     = 4'd1;
    localparam logic [3:0] ADDR_C2      = 4'd2;
    localparam logic [3:0] ADDR_DCC     = 4'd3;
    localparam logic [3:0] ADDR_TIMEOUT = 4'd4;
    localparam logic [3:0] ADDR_STATUS  = 4'd5;
    localparam logic [3:0] ADDR_SETTLE  = 4'd6;

    localparam logic [7:0] CTRL_RESTART = 8'h01;
    localparam logic [7:0] CTRL_PRBS_ON = 8'h02;
    localparam logic [7:0] CTRL_PRBS31  = 8'h04;
    localparam logic [7:0] CTRL_MANUAL  = 8'h08;

    localparam logic [7:0] STATUS_READY    = 8'h01;
    localparam logic [7:0] STATUS_LOCKED   = 8'h02;
    localparam logic [7:0] STATUS_TIMEOUT  = 8'h04;

    // CLOCKS
    logic clk200 = 1'b0;
    logic clk100 = 1'b0;

    always #2.5 clk200 = ~clk200;

    always @(posedge clk200) clk100 <= ~clk100;

    // DESIGN AND MODEL
    logic       rst_n   = 1'b1;
    logic [7:0] word    = 8'h00;
    logic [3:0] addr    = '0;
    logic [7:0] wdata   = '0;
    logic       we      = 1'b0;
    logic       measure = 1'b0;
    logic       word_load;
    logic [7:0] rdata;
    logic       cmp_q;
    logic [3:0] d;
    logic [5:0] dcc_code;
    logic       chop;
    logic       half;
    logic       drv_en;
    logic [9:0] post_en;
    logic [2:0] c2;
    logic       ready;
    logic       line;
    real        duty_in = 0.5;
    real        duty_out;
    real        mean_mv;
    real        even_odd_ps;
    real        vdiff_mv;
    real        eye_height_v;

    tx_logic dut (
        .clk200    (clk200),
        .rst_n     (rst_n),
        .word      (word),
        .word_load (word_load),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata),
        .cmp_q     (cmp_q),
        .d         (d),
        .dcc_code  (dcc_code),
        .chop      (chop),
        .half      (half),
        .drv_en    (drv_en),
        .post_en   (post_en),
        .c2        (c2),
        .ready     (ready)
    );

    dcc_adjust_model adjust (
        .code     (dcc_code),
        .drv_en   (drv_en),
        .duty_in  (duty_in),
        .duty_out (duty_out),
        .mean_mv  (mean_mv)
    );

    clock_path_model clock_path (.duty(duty_out), .even_odd_ps(even_odd_ps));

    duty_sense_model sense (.mean_mv(mean_mv), .chop(chop), .half(half), .vdiff_mv(vdiff_mv));

    strongarm_model comparator (.clk(clk100), .vdiff_mv(vdiff_mv), .q(cmp_q));

    driver_model driver (
        .clk200       (clk200),
        .d            (d),
        .post_en      (post_en),
        .measure      (measure),
        .line         (line),
        .eye_height_v (eye_height_v)
    );

    // RESULTS
    int    failures         = 0;
    int    cases            = 0;
    int    timeouts_flagged = 0;
    int    reset_unknowns   = 0;
    string case_name        = "start";

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            $display("FAIL %s: %s", case_name, message);
            failures++;
        end
    endfunction

    // A failed assertion is reported once a case, at its first failure.
    logic [15:0] broken = '0;

    function automatic void break_rule(input int index, input string message);
        if (!broken[index]) begin
            broken[index] = 1'b1;
            $display("FAIL %s: %s at %0t", case_name, message, $time);
            failures++;
        end
    endfunction

    function automatic void begin_case(input string name);
        case_name = name;
        broken    = '0;
        $display("case %s", name);
    endfunction

    function automatic void end_case();
        cases++;
        $display("case %s done, %0d failures so far", case_name, failures);
    endfunction

    // Names the outputs of tx_logic that hold an X or Z bit
    function automatic string unknown_outputs();
        string names = "";
        if ($isunknown(word_load)) names = {names, " word_load"};
        if ($isunknown(rdata))     names = {names, " rdata"};
        if ($isunknown(d))         names = {names, " d"};
        if ($isunknown(dcc_code))  names = {names, " dcc_code"};
        if ($isunknown(chop))      names = {names, " chop"};
        if ($isunknown(half))      names = {names, " half"};
        if ($isunknown(drv_en))    names = {names, " drv_en"};
        if ($isunknown(post_en))   names = {names, " post_en"};
        if ($isunknown(c2))        names = {names, " c2"};
        if ($isunknown(ready))     names = {names, " ready"};
        return names;
    endfunction

    // Counts every unknown output into the reset test figure
    function automatic void check_known(input string moment);
        string names;
        int    count;
        names = unknown_outputs();
        count = 0;
        for (int i = 0; i < names.len(); i++)
            if (names[i] == " ")
                count++;
        if (count > 0) begin
            $display("FAIL %s: %0d outputs unknown %s:%s", case_name, count, moment, names);
            failures++;
            reset_unknowns += count;
        end
    endfunction

    function automatic void check_reset_values(input string moment);
        check(word_load === 1'b1 && rdata === 8'h00 && d === 4'h0 && dcc_code === 6'd32
              && chop === 1'b0 && half === 1'b0 && drv_en === 1'b0 && post_en === 10'h000
              && c2 === 3'd0 && ready === 1'b0,
              $sformatf("reset values %s: word_load %b rdata %h d %b dcc_code %0d chop %b half %b drv_en %b post_en %b c2 %0d ready %b",
                        moment, word_load, rdata, d, dcc_code, chop, half, drv_en, post_en, c2, ready));
    endfunction

    // BUS
    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk200);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clk200);
        we = 1'b0;
    endtask

    // rdata is registered, so it is read one edge after addr is set
    task automatic read_register(input logic [3:0] address, output logic [7:0] value);
        @(negedge clk200);
        addr = address;
        we   = 1'b0;
        @(negedge clk200);
        value = rdata;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [7:0] expected,
                                   input string what);
        logic [7:0] value;
        read_register(address, value);
        check(value === expected, $sformatf("%s: register %0d reads %h, expected %h",
                                            what, address, value, expected));
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk200);
    endtask

    // WORD PORT
    logic [7:0] word_queue[$];
    bit         mark_pop   = 0;
    realtime    first_load = 0;   // edge that samples the first word after mark_pop

    always @(negedge clk200)
        if (word_load === 1'b1) begin
            if (word_queue.size() > 0) begin
                if (mark_pop) begin
                    first_load = $realtime + 2.5;
                    mark_pop   = 0;
                end
                word <= word_queue.pop_front();
            end else begin
                word <= 8'h00;
            end
        end

    // LINE RECORDER
    // The driver model plays one bit a UI from each rising clk200 edge, so
    // the line is read in the middle of every UI.
    bit      recording    = 0;
    bit      line_bits[$];
    realtime record_start = 0;

    initial begin
        #(2.5 + UI / 2);
        forever begin
            if (recording) begin
                if (line_bits.size() == 0)
                    record_start = $realtime;
                line_bits.push_back(line === 1'b1);
                check(!$isunknown(line), "line is unknown");
            end
            #(UI);
        end
    end

    task automatic record_line(input int count);
        line_bits.delete();
        recording = 1;
        while (line_bits.size() < count)
            @(negedge clk200);
        recording = 0;
    endtask

    // DECISION MONITOR
    // An independent reading of the four-trip rule from the decisions the
    // loop takes, for comparison with the trim it settles on.
    int  monitor_decisions;
    int  monitor_search;
    int  monitor_code;
    bit  monitor_dec;
    bit  monitor_tripped;
    int  monitor_trips[4];
    int  monitor_trip_count;
    int  monitor_first_code;
    int  monitor_first_search;
    int  change_age;
    bit  train_seen;
    logic [7:0] last_state;

    function automatic void monitor_clear();
        monitor_decisions  = 0;
        monitor_search     = -1;
        monitor_tripped    = 0;
        monitor_trip_count = 0;
        monitor_first_code = -1;
        monitor_first_search = -1;
    endfunction

    always @(posedge clk200) begin : monitor
        int  search;
        int  code;
        int  settle_edges;
        bit  dec;

        if (dut.rst_sync_n !== 1'b1) begin
            monitor_clear();
            train_seen = 0;
        end else begin
            if (dut.train === 1'b1 && !train_seen)
                monitor_clear();
            train_seen = dut.train === 1'b1;

            if (dut.dcc.decide === 1'b1) begin
                search = {half, chop};
                code   = dcc_code;
                dec    = dut.dcc.q ^ chop;
                settle_edges = 2 * dut.registers.settle + 4;

                // The comparator's own sample must be SETTLE clk100 cycles
                // after the change, behind two flops and the clk100 phase.
                assert (change_age + 1 >= settle_edges)
                    else break_rule(0, $sformatf("decision %0d edges after a change, %0d needed",
                                                 change_age + 1, settle_edges));
                assert (dec === dut.dcc.dec)
                    else break_rule(1, "decision is not q ^ chop");

                if (monitor_decisions == 0) begin
                    monitor_first_code   = code;
                    monitor_first_search = search;
                end

                if (search != monitor_search) begin
                    assert (search == monitor_search + 1)
                        else break_rule(2, $sformatf("search %0d follows search %0d", search, monitor_search));
                    assert (monitor_search < 0 || monitor_tripped)
                        else break_rule(3, $sformatf("search %0d ended with no trip", monitor_search));
                    assert (search != 0 || code == 32)
                        else break_rule(4, $sformatf("first search starts at %0d", code));
                    assert (search == 0 || monitor_trip_count == 0
                            || code == monitor_trips[monitor_trip_count - 1])
                        else break_rule(5, $sformatf("search %0d starts at %0d, not at the last trip %0d",
                                                     search, code, monitor_trips[monitor_trip_count - 1]));
                    monitor_search  = search;
                    monitor_tripped = 0;
                end else begin
                    assert (!monitor_tripped)
                        else break_rule(6, "search continues past its trip");
                    assert (code == (monitor_dec ? monitor_code - 1 : monitor_code + 1))
                        else break_rule(7, $sformatf("code %0d after %0d with decision %0d",
                                                     code, monitor_code, monitor_dec));
                    if (dec != monitor_dec && !monitor_tripped && monitor_trip_count < 4) begin
                        monitor_trips[monitor_trip_count] = code < monitor_code ? code : monitor_code;
                        monitor_trip_count++;
                        monitor_tripped = 1;
                    end
                end
                monitor_code = code;
                monitor_dec  = dec;
                monitor_decisions++;
            end
        end
    end

    // INVARIANTS
    int bias_count = 0;

    always @(negedge clk200) begin : invariants
        logic [7:0] state;

        state = {dcc_code, chop, half};
        if (state !== last_state)
            change_age = 0;
        else
            change_age++;

        if (rst_n === 1'b1 && dut.rst_sync_n === 1'b1) begin
            assert (unknown_outputs() == "")
                else break_rule(8, {"outputs unknown out of reset:", unknown_outputs()});
            assert (ready !== 1'b1 || drv_en === 1'b1)
                else break_rule(9, "ready without drv_en");
            assert (dut.status[3] !== 1'b1 || drv_en === 1'b0)
                else break_rule(10, "drv_en high while training");
            assert (dut.status[2] !== 1'b1 || drv_en === 1'b0)
                else break_rule(11, "drv_en high after a time-out");
            assert ((post_en & (post_en + 10'd1)) == 10'd0)
                else break_rule(12, $sformatf("post_en %b is not a thermometer", post_en));
            assert (int'(last_state[7:2]) <= int'(dcc_code) + 1 && int'(dcc_code) <= int'(last_state[7:2]) + 1)
                else break_rule(13, $sformatf("code jumps from %0d to %0d", last_state[7:2], dcc_code));

            if (drv_en === 1'b1 && ready !== 1'b1) begin
                bias_count++;
            end else begin
                assert (ready !== 1'b1 || bias_count == 0 || bias_count == BIAS_CYCLES)
                    else break_rule(14, $sformatf("bias wait of %0d cycles", bias_count));
                bias_count = 0;
            end
        end else begin
            bias_count = 0;
        end
        last_state = state;
    end

    // WATCHDOG
    int total_cycles = 0;

    always @(posedge clk200) begin
        total_cycles++;
        if (total_cycles > RUN_LIMIT)
            $fatal(1, "bench still running after %0d clk200 cycles", RUN_LIMIT);
    end

    // TRAINING
    task automatic apply_reset();
        #1.3 rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(4);
    endtask

    task automatic restart();
        write_register(ADDR_CTRL, CTRL_RESTART);
        cycles(2);
    endtask

    // Polls STATUS as a host would, until READY or a time-out shows
    task automatic wait_training(output logic [7:0] status, output int spent);
        status = '0;
        spent  = 0;
        while (!(status[0] || status[2]) && spent < TRAIN_LIMIT) begin
            read_register(ADDR_STATUS, status);
            spent += 2;
        end
        check(status[0] || status[2], $sformatf("no lock or time-out after %0d cycles", spent));
    endtask

    task automatic set_duty(input real error, input real offset_mv);
        duty_in = 0.5 + error;
        comparator.vos_mv = offset_mv;
    endtask

    // Trains at one input duty error and comparator offset and checks the
    // lock, the four-trip rule and the residual.
    task automatic train_and_check(input string label, input real error, input real offset_mv,
                                   input int start);
        logic [7:0] status;
        logic [7:0] dcc_read;
        int         spent;
        int         trip_sum;
        int         expected_trim;
        real        residual;

        set_duty(error, offset_mv);
        if (start == START_RESET)
            apply_reset();
        else if (start == START_RESTART)
            restart();
        wait_training(status, spent);

        check(status === (STATUS_READY | STATUS_LOCKED),
              $sformatf("%s: STATUS %b after training, expected ready and locked", label, status));
        check(ready === 1'b1 && drv_en === 1'b1,
              $sformatf("%s: ready %b drv_en %b after lock", label, ready, drv_en));
        check(monitor_first_code == 32 && monitor_first_search == 0,
              $sformatf("%s: first decision at code %0d in search %0d", label,
                        monitor_first_code, monitor_first_search));
        check(monitor_decisions == dut.dcc.decisions,
              $sformatf("%s: %0d decisions seen, the loop counted %0d", label,
                        monitor_decisions, dut.dcc.decisions));

        trip_sum = 0;
        for (int i = 0; i < monitor_trip_count; i++)
            trip_sum += monitor_trips[i];
        expected_trim = (trip_sum + 5) >> 2;
        if (expected_trim > 63)
            expected_trim = 63;
        check(monitor_trip_count == 4, $sformatf("%s: %0d trips", label, monitor_trip_count));
        check(dcc_code == expected_trim,
              $sformatf("%s: trim %0d, the rule gives %0d from trips %0d %0d %0d %0d", label,
                        dcc_code, expected_trim, monitor_trips[0], monitor_trips[1],
                        monitor_trips[2], monitor_trips[3]));

        read_register(ADDR_DCC, dcc_read);
        check(dcc_read == {2'b00, dcc_code},
              $sformatf("%s: DCC reads %0d with code %0d in use", label, dcc_read, dcc_code));

        residual = duty_out - 0.5;
        check(residual <= RESIDUAL_LIMIT + 1e-9 && residual >= -RESIDUAL_LIMIT - 1e-9,
              $sformatf("%s: residual %.3f LSB", label, residual / LSB));
        $display("  %s: trips %0d %0d %0d %0d, trim %0d, residual %+.3f LSB (%+.1f ps even/odd), %0d decisions, %0d cycles",
                 label, monitor_trips[0], monitor_trips[1], monitor_trips[2], monitor_trips[3],
                 dcc_code, residual / LSB, even_odd_ps, monitor_decisions, spent);
    endtask

    // Waits for a search in progress, past its first decision
    task automatic wait_mid_search(input int search);
        int waited;
        waited = 0;
        while (!(dut.dcc.search == search && dut.dcc.phase == PHASE_SEARCH && !dut.dcc.first)
               && waited < TRAIN_LIMIT) begin
            @(negedge clk200);
            waited++;
        end
        check(waited < TRAIN_LIMIT, $sformatf("search %0d never reached", search));
    endtask

    // CASES
    task automatic case_power_up();
        begin_case("9 reset test");
        #1 rst_n = 1'b0;
        #1;
        check_known("after reset is asserted, before any clock edge");
        check_reset_values("before any clock edge");
        repeat (3) begin
            @(negedge clk200);
            check_known("in reset");
            check_reset_values("in reset");
        end
        rst_n = 1'b1;
        repeat (6) begin
            @(negedge clk200);
            check_known("after release");
        end
        check(dut.status[3] === 1'b1, "training did not start by itself after reset");
        end_case();
    endtask

    task automatic case_nominal();
        begin_case("1 lock at 50% and +-8%");
        train_and_check("50%", 0.0, 0.0, START_RUNNING);
        train_and_check("+8%", 0.08, 0.0, START_RESET);
        train_and_check("-8%", -0.08, 0.0, START_RESET);
        end_case();
    endtask

    task automatic case_out_of_range();
        logic [7:0] status;
        logic [7:0] dcc_read;
        int         spent;
        bit         flagged;
        bit         enabled;
        real        errors[2];

        begin_case("2 time-out at +-15%");
        errors[0] = 0.15;
        errors[1] = -0.15;
        foreach (errors[i]) begin
            set_duty(errors[i], 0.0);
            apply_reset();
            wait_training(status, spent);

            // FAULT holds drv_en low while clk200 runs and STATUS stays readable
            enabled = 0;
            repeat (500) begin
                @(negedge clk200);
                enabled |= drv_en !== 1'b0 || ready !== 1'b0;
            end
            read_register(ADDR_STATUS, status);
            read_register(ADDR_DCC, dcc_read);
            flagged = status === STATUS_TIMEOUT && !enabled && drv_en === 1'b0
                      && dut.control.state == STATE_FAULT;
            check(flagged, $sformatf("%+.0f%%: STATUS %b, drv_en high %b in FAULT", 100 * errors[i],
                                     status, enabled));
            check(dcc_read == (errors[i] > 0 ? 0 : 63),
                  $sformatf("%+.0f%%: the search stopped at code %0d", 100 * errors[i], dcc_read));
            $display("  %+.0f%%: STATUS %b, search stopped at code %0d after %0d decisions",
                     100 * errors[i], status, dcc_read, dut.dcc.decisions);
            if (flagged)
                timeouts_flagged++;

            train_and_check($sformatf("restart at 50%% after %+.0f%%", 100 * errors[i]), 0.0, 0.0,
                            START_RESTART);
        end
        end_case();
    endtask

    // Zero of the default table at code z, for an error e: z = 32 - e / LSB
    task automatic case_offsets();
        real zeros[2];
        real offsets[4];

        begin_case("3 trim rule with comparator offsets");
        zeros[0]   = 10.0;
        zeros[1]   = 53.0;
        offsets[0] = 6.9;
        offsets[1] = -6.9;
        offsets[2] = 10.0;
        offsets[3] = -10.0;
        foreach (zeros[i]) begin
            train_and_check($sformatf("zero %.2f, no offset", zeros[i] + 0.9),
                            (32.0 - zeros[i] - 0.9) * LSB, 0.0, START_RESET);
            foreach (offsets[j])
                train_and_check($sformatf("zero %.2f, offset %+.1f mV", zeros[i] + 0.47, offsets[j]),
                                (32.0 - zeros[i] - 0.47) * LSB, offsets[j], START_RESTART);
        end
        set_duty(0.0, 0.0);
        end_case();
    endtask

    task automatic case_word_order();
        logic [7:0] words[13];
        logic [7:0] current;
        bit         expected[104];
        bit         same;
        int         hits;
        int         offset;
        int         nominal;
        real        latency;

        begin_case("4 word bit order");
        words = '{8'h00, 8'h00, 8'h00, 8'h00, 8'h01, 8'h00, 8'h00, 8'h00,
                  8'hA5, 8'h00, 8'h00, 8'h00, 8'h00};
        foreach (words[i]) begin
            current = words[i];
            for (int b = 0; b < 8; b++)
                expected[8 * i + b] = current[b];
        end

        write_register(ADDR_CTRL, 8'h00);
        cycles(8);
        @(posedge clk200);
        #1;
        mark_pop = 1;
        foreach (words[i])
            word_queue.push_back(words[i]);
        wait (!mark_pop);
        @(posedge clk200);
        record_line($size(expected) + 64);

        // The word sampled on edge E reaches d after E + 1 and the driver
        // model on E + 2, so word[0] is due 8 UIs after E plus the model's
        // own delay.
        nominal = $rtoi((first_load + 2 * 5.0 - record_start) / UI + 0.5);
        hits = 0;
        offset  = -1;
        for (int start = 0; start + $size(expected) <= line_bits.size(); start++) begin
            same = 1;
            foreach (expected[i])
                if (line_bits[start + i] != expected[i])
                    same = 0;
            if (same) begin
                hits++;
                offset = start;
            end
        end
        latency = (offset - nominal) * UI;
        check(hits == 1, $sformatf("the words appear %0d times on the line", hits));
        check(offset >= nominal && offset < nominal + 4,
              $sformatf("word[0] reaches the line %.2f ns after the driver takes it", latency));
        $display("  8'h01 and 8'hA5 found on the line in order, driver model delay %.2f ns", latency);
        end_case();
    endtask

    task automatic check_recurrence(input string name, input int first_tap, input int second_tap);
        bit holds;
        bit any_one;
        holds   = 1;
        any_one = 0;
        foreach (line_bits[n]) begin
            any_one |= line_bits[n];
            if (n >= second_tap && line_bits[n] != (line_bits[n - first_tap] ^ line_bits[n - second_tap]))
                holds = 0;
        end
        check(holds, $sformatf("%s: b[n] = b[n-%0d] ^ b[n-%0d] fails on the line", name, first_tap, second_tap));
        check(any_one, $sformatf("%s: the line is all zeros", name));
        $display("  %s: %0d line bits, recurrence %s", name, line_bits.size(), holds ? "holds" : "fails");
    endtask

    task automatic case_prbs();
        bit breaks_prbs7;

        begin_case("8 PRBS on the line");
        write_register(ADDR_CTRL, CTRL_PRBS_ON);
        cycles(4);
        record_line(320);
        check_recurrence("PRBS7", 6, 7);

        write_register(ADDR_CTRL, CTRL_PRBS_ON | CTRL_PRBS31);
        cycles(4);
        record_line(400);
        check_recurrence("PRBS31", 28, 31);
        breaks_prbs7 = 0;
        for (int n = 7; n < line_bits.size(); n++)
            if (line_bits[n] != (line_bits[n - 6] ^ line_bits[n - 7]))
                breaks_prbs7 = 1;
        check(breaks_prbs7, "PRBS31 still follows the PRBS7 recurrence");

        // Going back may leave zeros in the short register
        write_register(ADDR_CTRL, CTRL_PRBS_ON);
        cycles(4);
        record_line(320);
        check_recurrence("PRBS7 after PRBS31", 6, 7);
        write_register(ADDR_CTRL, 8'h00);
        end_case();
    endtask

    // Icarus 13 crashes on an array element passed as a task output and on
    // some unpacked arrays inside automatic tasks, so these lists stay here.
    logic [7:0] previous[7];
    logic [7:0] large_ffe[5] = '{8'd11, 8'd15, 8'd16, 8'd19, 8'd255};

    task automatic case_registers();
        logic [7:0] after;
        logic [7:0] status;
        int         spent;

        begin_case("5 registers");
        set_duty(0.0, 0.0);
        apply_reset();

        // Reset values
        expect_register(ADDR_CTRL, 8'h00, "reset");
        expect_register(ADDR_FFE, 8'h00, "reset");
        expect_register(ADDR_C2, 8'h00, "reset");
        expect_register(ADDR_TIMEOUT, 8'h08, "reset");
        expect_register(ADDR_SETTLE, 8'h0A, "reset");
        wait_training(status, spent);

        // FFE and post_en
        for (int k = 0; k <= 10; k++) begin
            write_register(ADDR_FFE, 8'(k));
            expect_register(ADDR_FFE, 8'(k), "FFE");
            check(post_en === 10'((1 << k) - 1), $sformatf("FFE %0d gives post_en %b", k, post_en));
        end
        foreach (large_ffe[i]) begin
            write_register(ADDR_FFE, 8'd3);
            write_register(ADDR_FFE, large_ffe[i]);
            expect_register(ADDR_FFE, 8'd10, $sformatf("FFE write %0d", large_ffe[i]));
            check(post_en === 10'h3FF, $sformatf("clamped FFE gives post_en %b", post_en));
        end

        // C2
        for (int k = 0; k <= 7; k++) begin
            write_register(ADDR_C2, 8'(k));
            expect_register(ADDR_C2, 8'(k), "C2");
            check(c2 === 3'(k), $sformatf("C2 %0d gives c2 %0d", k, c2));
        end
        write_register(ADDR_C2, 8'd1);
        write_register(ADDR_C2, 8'd8);
        expect_register(ADDR_C2, 8'd7, "C2 write 8");
        write_register(ADDR_C2, 8'd1);
        write_register(ADDR_C2, 8'd255);
        expect_register(ADDR_C2, 8'd7, "C2 write 255");
        check(c2 === 3'd7, $sformatf("clamped C2 gives c2 %0d", c2));

        // TIMEOUT
        write_register(ADDR_TIMEOUT, 8'd0);
        expect_register(ADDR_TIMEOUT, 8'd7, "TIMEOUT write 0");
        write_register(ADDR_TIMEOUT, 8'd9);
        expect_register(ADDR_TIMEOUT, 8'd9, "TIMEOUT write 9");
        write_register(ADDR_TIMEOUT, 8'd5);
        expect_register(ADDR_TIMEOUT, 8'd7, "TIMEOUT write 5");
        write_register(ADDR_TIMEOUT, 8'd12);
        expect_register(ADDR_TIMEOUT, 8'd12, "TIMEOUT write 12");
        write_register(ADDR_TIMEOUT, 8'd7);
        write_register(ADDR_TIMEOUT, 8'd13);
        expect_register(ADDR_TIMEOUT, 8'd12, "TIMEOUT write 13");
        write_register(ADDR_TIMEOUT, 8'd7);
        write_register(ADDR_TIMEOUT, 8'd255);
        expect_register(ADDR_TIMEOUT, 8'd12, "TIMEOUT write 255");
        write_register(ADDR_TIMEOUT, 8'd8);

        // SETTLE
        write_register(ADDR_SETTLE, 8'd0);
        expect_register(ADDR_SETTLE, 8'd1, "SETTLE write 0");
        write_register(ADDR_SETTLE, 8'd255);
        expect_register(ADDR_SETTLE, 8'd255, "SETTLE write 255");
        write_register(ADDR_SETTLE, 8'd10);

        // DCC manual code, reached one step a cycle
        write_register(ADDR_CTRL, CTRL_MANUAL);
        expect_register(ADDR_CTRL, CTRL_MANUAL, "CTRL");
        write_register(ADDR_DCC, 8'd64);
        cycles(70);
        expect_register(ADDR_DCC, 8'd63, "DCC write 64");
        check(dcc_code === 6'd63, $sformatf("manual 64 gives dcc_code %0d", dcc_code));
        write_register(ADDR_DCC, 8'd20);
        cycles(70);
        expect_register(ADDR_DCC, 8'd20, "DCC write 20");
        write_register(ADDR_DCC, 8'd255);
        cycles(70);
        expect_register(ADDR_DCC, 8'd63, "DCC write 255");
        check(ready === 1'b1 && drv_en === 1'b1, "manual code changes dropped ready");

        // CTRL: restart reads 0, the upper bits are not stored
        write_register(ADDR_CTRL, 8'hFF);
        expect_register(ADDR_CTRL, 8'h0E, "CTRL write FF");
        write_register(ADDR_CTRL, CTRL_MANUAL);
        cycles(4);
        wait_training(status, spent);
        check(status === STATUS_READY, $sformatf("restart with dcc_manual gives STATUS %b", status));

        // Unused addresses and the read-only STATUS
        write_register(ADDR_FFE, 8'd6);
        write_register(ADDR_C2, 8'd2);
        for (int a = 0; a < 7; a++) begin
            read_register(4'(a), after);
            previous[a] = after;
        end
        for (int a = 5; a < 16; a++)
            if (a != 6)
                write_register(4'(a), 8'hFF);
        for (int a = 0; a < 7; a++) begin
            read_register(4'(a), after);
            check(after === previous[a], $sformatf("register %0d changed from %h to %h by an ignored write",
                                                 a, previous[a], after));
        end
        for (int a = 7; a < 16; a++)
            expect_register(4'(a), 8'h00, "unused address");
        end_case();
    endtask

    task automatic case_restart();
        logic [5:0] trim;
        bit         enabled;
        int         waited;

        begin_case("6 restart during training");
        set_duty(0.08, 0.0);
        apply_reset();
        wait_mid_search(1);
        $display("  restart in search 1 at code %0d after %0d decisions", dcc_code, monitor_decisions);
        train_and_check("restarted at +8%", 0.08, 0.0, START_RESTART);

        // From READY the code must not move before ready and drv_en fall
        trim = dcc_code;
        write_register(ADDR_CTRL, CTRL_RESTART);
        enabled = 1;
        waited  = 0;
        while (dcc_code == trim && waited < 100) begin
            enabled = drv_en !== 1'b0 || ready !== 1'b0;
            @(negedge clk200);
            waited++;
        end
        check(dcc_code != trim, "the code did not move after a restart from READY");
        check(!enabled, "the code moved before ready and drv_en fell");
        train_and_check("restarted from READY", 0.08, 0.0, START_RUNNING);
        end_case();
    endtask

    task automatic case_reset_mid_search();
        begin_case("7 reset during training");
        set_duty(-0.08, 0.0);
        apply_reset();
        wait_mid_search(2);
        $display("  reset in search 2 at code %0d after %0d decisions", dcc_code, monitor_decisions);

        #1.3 rst_n = 1'b0;
        #0.1;
        check_known("right after reset is asserted mid-search");
        check_reset_values("right after reset is asserted mid-search");
        repeat (3) begin
            @(negedge clk200);
            check_known("in reset");
            check_reset_values("in reset");
        end
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk200);
            check_known("after release");
        end
        train_and_check("after reset at -8%", -0.08, 0.0, START_RUNNING);
        end_case();
    endtask

    task automatic case_decision_limit();
        logic [7:0] status;
        int         spent;

        // +90 mV is 21.4 LSB, so the searches need 156 decisions
        begin_case("10 decision limit");
        set_duty(0.0, 90.0);
        apply_reset();
        write_register(ADDR_TIMEOUT, 8'd7);
        restart();
        wait_training(status, spent);
        check(status === STATUS_TIMEOUT, $sformatf("STATUS %b with a limit of 128 decisions", status));
        check(dut.dcc.decisions == 128, $sformatf("time-out after %0d decisions", dut.dcc.decisions));
        $display("  +90 mV offset, TIMEOUT 7: STATUS %b after %0d decisions", status, dut.dcc.decisions);
        write_register(ADDR_TIMEOUT, 8'd8);
        train_and_check("+90 mV offset, TIMEOUT 8", 0.0, 90.0, START_RESTART);
        check(monitor_decisions == 156, $sformatf("%0d decisions with TIMEOUT 8, 156 expected", monitor_decisions));
        set_duty(0.0, 0.0);
        end_case();
    endtask

    // The two parts are the worst of zeros within 5.1 LSB of codes 8 and 56
    // and offsets within 4.5 LSB, the three-sigma region at slow, among the
    // parts whose trips all lie in the range. The counts are the loop rule's.
    task automatic case_smallest_limit();
        begin_case("12 smallest decision limit");
        set_duty(0.0, 0.0);
        apply_reset();
        write_register(ADDR_TIMEOUT, 8'd6);
        expect_register(ADDR_TIMEOUT, 8'd7, "TIMEOUT write 6");

        train_and_check("zero 5.95, offset +4.49 LSB, TIMEOUT 7", (32.0 - 5.95) * LSB, 4.49 * MV_PER_LSB,
                        START_RESTART);
        check(monitor_decisions == 65, $sformatf("%0d decisions at the +8%% end, 65 expected", monitor_decisions));
        train_and_check("zero 58.25, offset -4.49 LSB, TIMEOUT 7", (32.0 - 58.25) * LSB, -4.49 * MV_PER_LSB,
                        START_RESTART);
        check(monitor_decisions == 63, $sformatf("%0d decisions at the -8%% end, 63 expected", monitor_decisions));

        write_register(ADDR_TIMEOUT, 8'd8);
        set_duty(0.0, 0.0);
        end_case();
    endtask

    // CROSSED CORNER TABLE
    // The trim table of the widest crossed corner at +15% input duty, from
    // transistors (make crossed-table). The adjuster model without a parameter
    // file adds (code - 32) LSB to duty_in, so while the table is in use
    // duty_in is moved with the code to make duty_out follow the table, and
    // every decision checks that it does.
    real   crossed_table [0:63];
    real   crossed_error;
    string crossed_corner;
    bit    crossed_on = 0;

    always @(dcc_code, crossed_on)
        if (crossed_on && !$isunknown(dcc_code))
            duty_in = crossed_table[dcc_code] - ($itor(dcc_code) - 32.0) * LSB;

    always @(posedge clk200)
        if (crossed_on && dut.dcc.decide === 1'b1) begin
            assert (duty_out > crossed_table[dcc_code] - 1e-9 && duty_out < crossed_table[dcc_code] + 1e-9)
                else break_rule(15, $sformatf("duty_out %.5f at code %0d, the table gives %.5f",
                                              duty_out, dcc_code, crossed_table[dcc_code]));
        end

    task automatic load_crossed_table();
        import block_params::*;
        string path;
        string words[];
        real   values[];

        if (!$value$plusargs("crossed_table=%s", path) || path.len() == 0)
            $fatal(1, "no +crossed_table=FILE given");
        read_reals(path, "duty_table", 64, values);
        foreach (crossed_table[c]) begin
            if (!(values[c] > 0.0 && values[c] < 1.0))
                $fatal(1, "%s: duty %g at code %0d is not a fraction of the period", path, values[c], c);
            crossed_table[c] = values[c];
        end
        read_real(path, "duty_error", crossed_error);
        find(path, "corner", words);
        crossed_corner = words[0];
    endtask

    task automatic case_crossed_table();
        logic [7:0] status;
        logic [7:0] dcc_read;
        int         spent;
        bit         flagged;
        bit         enabled;

        begin_case($sformatf("11 time-out on the %s table at %+.0f%%", crossed_corner, 100 * crossed_error));
        check(crossed_error > 0.15 - 1e-6 && crossed_error < 0.15 + 1e-6,
              $sformatf("the table is taken at %+.2f%% input duty error, not +15%%", 100 * crossed_error));
        comparator.vos_mv = 0.0;
        crossed_on = 1;
        apply_reset();
        wait_training(status, spent);

        enabled = 0;
        repeat (500) begin
            @(negedge clk200);
            enabled |= drv_en !== 1'b0 || ready !== 1'b0;
        end
        read_register(ADDR_STATUS, status);
        read_register(ADDR_DCC, dcc_read);
        flagged = status === STATUS_TIMEOUT && !enabled && drv_en === 1'b0
                  && dut.control.state == STATE_FAULT;
        check(flagged, $sformatf("STATUS %b, drv_en high %b in FAULT", status, enabled));
        check(dcc_read == 0, $sformatf("the search stopped at code %0d", dcc_read));
        $display("  %s: duty %.2f%% at code 0 and %.2f%% at code 32, STATUS %b, search stopped at code %0d after %0d decisions",
                 crossed_corner, 100 * crossed_table[0], 100 * crossed_table[32], status, dcc_read,
                 dut.dcc.decisions);
        if (flagged)
            timeouts_flagged++;

        crossed_on = 0;
        train_and_check("restart at 50% after the table", 0.0, 0.0, START_RESTART);
        end_case();
    endtask

    // SEQUENCE
    // +crossed_only runs the reset test and the crossed corner's case alone.
    initial begin
        load_crossed_table();
        case_power_up();
        if (!$test$plusargs("crossed_only")) begin
            case_nominal();
            case_out_of_range();
            case_offsets();
            case_word_order();
            case_prbs();
            case_registers();
            case_restart();
            case_reset_mid_search();
            case_decision_limit();
            case_smallest_limit();
        end
        case_crossed_table();

        $display("logic.failures = %0d", failures);
        $display("logic.cases = %0d", cases);
        $display("logic.timeouts_flagged = %0d", timeouts_flagged);
        $display("logic.reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
