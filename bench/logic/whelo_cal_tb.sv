// Self-checking testbench of whelo_cal around the behavioural DCO
`timescale 1ns / 1ps

module whelo_cal_tb;

    localparam real PERIOD = 31.25;
    localparam int  SETTLE = 5;
    localparam int  WINDOW = 128;
    localparam int  TIMEOUT = 12;
    localparam real COUNT_HZ = 4.0e6;
    localparam int  RUN_LIMIT = 10 * (SETTLE + WINDOW + TIMEOUT + 1);

    // encoding of whelo_cal's DECIDE state, where the count of the last window is final
    localparam logic [2:0] DECIDE = 3'd4;

    logic       clk32 = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       halt = 1'b0;
    logic [9:0] target = 10'd250;
    logic       div;
    logic [6:0] code;
    logic       busy;
    logic       done;
    logic       range_error;
    logic       aborted;

    string curves;
    int    failures = 0;
    int    checks = 0;

    always #(PERIOD / 2.0) clk32 = ~clk32;

    whelo_dco_behaviour dco (.pd, .halt, .code, .div);

    whelo_cal dut (
        .clk32, .rst_n, .start, .pd, .div, .target,
        .code, .busy, .done, .range_error, .aborted
    );

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.2f ns: %s", $realtime, message);
        end
    endtask

    // window monitor
    real        code_changed = 0.0;
    real        pd_released = -1.0e9;
    real        opened;
    int         window_cycles;
    int         window_edges;
    int         windows;
    logic [6:0] visited_code [0:15];
    int         visited_count [0:15];
    int         visited;

    always @(code) code_changed = $realtime;
    always @(negedge pd) pd_released = $realtime;

    always @(posedge dut.window) begin
        opened = $realtime;
        window_cycles = 0;
        window_edges = 0;
        windows++;
        check($realtime - code_changed >= 150.0,
            $sformatf("window opened %0.2f ns after a code change", $realtime - code_changed));
        check($realtime - pd_released >= 150.0,
            $sformatf("window opened %0.2f ns after PD release", $realtime - pd_released));
    end

    always @(posedge clk32)
        if (dut.window)
            window_cycles++;

    always @(posedge div)
        if (dut.window)
            window_edges++;

    // windows cut short by an abort or a reset are not judged
    always @(negedge dut.window) begin
        #1;
        if (busy && rst_n) begin
            check(window_cycles == WINDOW, $sformatf("window of %0d CLK32 cycles", window_cycles));
            check($realtime - 1.0 - opened > WINDOW * PERIOD - 0.01 && $realtime - 1.0 - opened < WINDOW * PERIOD + 0.01,
                $sformatf("window of %0.3f ns", $realtime - 1.0 - opened));
        end
    end

    always @(posedge clk32)
        if (rst_n && dut.state === DECIDE && visited < 16) begin
            visited_code[visited] = code;
            visited_count[visited] = dut.measured;
            visited++;
            check(dut.measured >= window_edges - 1 && dut.measured <= window_edges + 1,
                $sformatf("count %0d at code %0d against %0d DIV edges in the window", dut.measured, code, window_edges));
        end

    // busy length in CLK32 cycles
    real busy_rose;
    int  busy_length;

    always @(posedge busy) busy_rose = $realtime;
    always @(negedge busy) busy_length = int'(($realtime - busy_rose) / PERIOD);

    // runs
    int         busy_cycles;
    logic [6:0] previous;

    task automatic launch;
        @(negedge clk32);
        previous = code;
        visited = 0;
        windows = 0;
        start = 1'b1;
        @(negedge clk32);
        start = 1'b0;
    endtask

    task automatic wait_idle;
        busy_cycles = 0;
        while (busy === 1'b1 && busy_cycles < RUN_LIMIT) begin
            @(posedge clk32);
            #1;
            busy_cycles++;
        end
        check(busy === 1'b0, "run ended within its limit");
    endtask

    task automatic calibrate;
        launch();
        check(busy === 1'b1, "busy from the first edge after start");
        wait_idle();
    endtask

    function automatic real distance(input int value);
        real frequency;
        frequency = dco.frequency(value[6:0]);
        return frequency > target * COUNT_HZ ? frequency - target * COUNT_HZ : target * COUNT_HZ - frequency;
    endfunction

    function automatic int count_distance(input int count);
        return count > target ? count - target : target - count;
    endfunction

    // a finished run: code nearest the target's frequency within a count, and nearest among the counted codes
    task automatic expect_done(input bit range_expected, input bit against_curve, input string label);
        int  best;
        int  nearest;
        int  found;
        bit  dropped_all;

        $display("%s: code %0d at %0.2f MHz, range_error %b, %0d windows, busy %0d cycles", label, code,
            dco.frequency(code) / 1e6, range_error, windows, busy_length);
        check(done === 1'b1 && aborted === 1'b0 && busy === 1'b0,
            $sformatf("%s: done %b, aborted %b, busy %b", label, done, aborted, busy));
        check(range_error === range_expected, $sformatf("%s: range_error %b", label, range_error));

        best = 0;
        for (int c = 1; c < 128; c++)
            if (distance(c) < distance(best))
                best = c;
        if (against_curve)
            check(distance(code) <= distance(best) + COUNT_HZ,
                $sformatf("%s: code %0d at %0.2f MHz, code %0d at %0.2f MHz is nearest", label, code,
                    dco.frequency(code) / 1e6, best, dco.frequency(best[6:0]) / 1e6));

        nearest = 1024;
        found = -1;
        for (int k = 0; k < visited; k++) begin
            if (count_distance(visited_count[k]) < nearest)
                nearest = count_distance(visited_count[k]);
            if (visited_code[k] == code)
                found = k;
        end
        check(found >= 0 && count_distance(visited_count[found]) == nearest,
            $sformatf("%s: code %0d is not the counted code nearest %0d", label, code, target));

        dropped_all = visited >= 7;
        for (int k = 0; k < 7 && k < visited; k++)
            if (visited_count[k] <= target)
                dropped_all = 1'b0;
        check(windows == visited && visited == (dropped_all ? 8 : 7),
            $sformatf("%s: %0d windows, %0d counts", label, windows, visited));
        check(busy_length >= windows * (SETTLE + WINDOW + 4) && busy_length <= windows * (SETTLE + WINDOW + TIMEOUT + 1),
            $sformatf("%s: busy for %0d cycles over %0d windows", label, busy_length, windows));
    endtask

    // a run ended by PD or a stopped LO: old code back, no result
    task automatic expect_aborted(input string label);
        check(aborted === 1'b1 && done === 1'b0 && busy === 1'b0 && range_error === 1'b0,
            $sformatf("%s: aborted %b, done %b, busy %b, range_error %b", label, aborted, done, busy, range_error));
        check(code === previous, $sformatf("%s: code %0d, %0d before the run", label, code, previous));
    endtask

    task automatic expect_reset(input string label);
        check(code === 7'd64 && busy === 1'b0 && done === 1'b0 && range_error === 1'b0 && aborted === 1'b0,
            $sformatf("%s: code %0d, busy %b, done %b, range_error %b, aborted %b", label, code, busy, done,
                range_error, aborted));
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk32);
    endtask

    task automatic use_curve(input string name);
        dco.load({curves, "/cal_", name, ".curve"});
    endtask

    // restarts the ring at a new phase of DIV
    task automatic power_cycle(input real phase);
        @(negedge clk32);
        pd = 1'b1;
        cycles(4);
        dco.start_phase = phase;
        pd = 1'b0;
        cycles(3);
    endtask

    function automatic int counts_at(input int value);
        return int'(dco.frequency(value[6:0]) / COUNT_HZ);
    endfunction

    // cases
    initial begin
        string corners [3];
        real   phases [3];
        int    carry_targets [3];
        int    kept;

        corners = '{"tt", "ss_cold", "ff_hot"};
        phases = '{0.0, 0.37, 0.81};
        if (!$value$plusargs("curves=%s", curves))
            $fatal(1, "give the folder of the curves as +curves=FOLDER");

        use_curve("tt");
        cycles(2);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        expect_reset("after reset");

        // the three corners at 1.00 GHz
        foreach (corners[i]) begin
            use_curve(corners[i]);
            power_cycle(phases[i]);
            target = 10'd250;
            calibrate();
            expect_done(1'b0, 1'b1, {corners[i], " at 250"});
        end

        // targets at the ends of the range and outside it
        foreach (corners[i]) begin
            use_curve(corners[i]);
            power_cycle(phases[2 - i]);
            target = 10'(counts_at(0) + 3);
            calibrate();
            expect_done(1'b0, 1'b1, $sformatf("%s near code 0, target %0d", corners[i], target));
            target = 10'(counts_at(127) - 2);
            calibrate();
            expect_done(1'b0, 1'b1, $sformatf("%s near code 127, target %0d", corners[i], target));
            target = 10'(counts_at(0) - 8);
            calibrate();
            expect_done(1'b1, 1'b1, $sformatf("%s below code 0, target %0d", corners[i], target));
            check(code == 7'd0, $sformatf("%s below code 0: code %0d", corners[i], code));
            target = 10'(counts_at(127) + 9);
            calibrate();
            expect_done(1'b1, 1'b1, $sformatf("%s above code 127, target %0d", corners[i], target));
            check(code == 7'd127, $sformatf("%s above code 127: code %0d", corners[i], code));
        end

        // PD during a window, then a run after PD release
        use_curve("tt");
        target = 10'd250;
        calibrate();
        expect_done(1'b0, 1'b1, "tt before PD cases");
        kept = code;
        launch();
        @(posedge dut.window);
        @(posedge dut.window);
        cycles(40);
        pd = 1'b1;
        busy_cycles = 0;
        while (busy === 1'b1 && busy_cycles < 10) begin
            @(posedge clk32);
            #1;
            busy_cycles++;
        end
        check(busy_cycles <= 3, $sformatf("PD in a window: busy fell %0d cycles after PD", busy_cycles));
        expect_aborted("PD in a window");
        cycles(10);
        check(code == kept && busy === 1'b0, "code held while PD stays high");
        pd = 1'b0;
        cycles(2);
        calibrate();
        expect_done(1'b0, 1'b1, "tt after PD release");

        // PD between two windows
        launch();
        repeat (3) @(negedge dut.window);
        cycles(1);
        pd = 1'b1;
        cycles(2);
        pd = 1'b0;
        wait_idle();
        expect_aborted("PD between windows");
        check(busy_cycles <= 3, $sformatf("PD between windows: busy fell %0d cycles after", busy_cycles));
        cycles(4);

        // start refused while PD is high
        pd = 1'b1;
        cycles(3);
        launch();
        cycles(2);
        check(busy === 1'b0, "start while PD is high: not busy");
        expect_aborted("start while PD is high");
        pd = 1'b0;
        cycles(2);

        // reset in the middle of a window
        calibrate();
        expect_done(1'b0, 1'b1, "tt before reset");
        launch();
        repeat (3) @(posedge dut.window);
        cycles(50);
        #7;
        rst_n = 1'b0;
        #1;
        expect_reset("reset asserted in a window");
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        expect_reset("reset released");
        calibrate();
        expect_done(1'b0, 1'b1, "tt after reset");

        // start while busy is ignored
        launch();
        @(posedge dut.window);
        @(posedge dut.window);
        cycles(20);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        wait_idle();
        expect_done(1'b0, 1'b1, "start while busy");

        // DIV stopped from the start
        halt = 1'b1;
        launch();
        wait_idle();
        expect_aborted("DIV stopped from the start");
        check(busy_length <= SETTLE + WINDOW + 2, $sformatf("DIV stopped: busy for %0d cycles", busy_length));
        halt = 1'b0;
        cycles(4);

        // DIV stopped in a window
        launch();
        repeat (3) @(posedge dut.window);
        cycles(30);
        halt = 1'b1;
        wait_idle();
        expect_aborted("DIV stopped in a window");
        halt = 1'b0;
        cycles(4);

        // LO stopped after a good calibration, low and then high (review case S4)
        calibrate();
        expect_done(1'b0, 1'b1, "tt before the LO stops");
        @(negedge div);
        #1;
        halt = 1'b1;
        launch();
        wait_idle();
        expect_aborted("LO stopped low after a calibration");
        halt = 1'b0;
        calibrate();
        expect_done(1'b0, 1'b1, "tt before the LO stops high");
        @(posedge div);
        #1;
        halt = 1'b1;
        launch();
        wait_idle();
        expect_aborted("LO stopped high after a calibration");
        halt = 1'b0;
        cycles(4);

        // an LO too slow to count is a stopped LO
        calibrate();
        expect_done(1'b0, 1'b1, "tt before the slow LO");
        use_curve("crawl");
        launch();
        wait_idle();
        expect_aborted("LO below the floor");

        // MSB carry with a negative step
        use_curve("carry_negative");
        check(dco.frequency(7'd64) < dco.frequency(7'd63), "carry curve falls from code 63 to 64");
        carry_targets = '{counts_at(64) - 2, counts_at(64) + 1, counts_at(63) + 1};
        foreach (phases[i]) begin
            power_cycle(phases[i]);
            target = 10'(carry_targets[i]);
            calibrate();
            expect_done(1'b0, 1'b0, $sformatf("negative carry, target %0d", target));
        end

        $display("summary: failures %0d checks %0d", failures, checks);
        $finish;
    end

    // hang guard, in simulated time
    initial begin
        #20ms;
        $display("FAIL: testbench did not finish");
        $display("summary: failures %0d checks %0d", failures + 1, checks);
        $finish;
    end

endmodule
