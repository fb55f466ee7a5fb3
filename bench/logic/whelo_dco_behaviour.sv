// Behavioural DCO for the calibration testbench, DIV only
`timescale 1ns / 1ps

module whelo_dco_behaviour (
    input  logic       pd,
    input  logic       halt,
    input  logic [6:0] code,
    output logic       div
);

    real offset;
    real bit_current [0:6];
    real point_current [0:15];
    real point_frequency [0:15];
    int  points = 0;

    // start phase as a fraction of DIV's half period, and the ring's wake-up after PD
    real start_phase = 0.0;
    real wake_ns = 40.0;

    // curve file: offset, seven bit currents, then f(I) points in rising current
    task automatic load(input string path);
        int    channel;
        int    fields;
        int    index;
        int    bits;
        string line;
        string word;
        real   first;
        real   second;

        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "dco: cannot open curve %s", path);
        points = 0;
        bits = 0;
        while ($fgets(line, channel) != 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            fields = $sscanf(line, "%s %g %g", word, first, second);
            if (word == "offset" && fields == 2)
                offset = first;
            else if (word == "bit" && fields == 3 && first >= 0 && first <= 6) begin
                index = int'(first);
                bit_current[index] = second;
                bits++;
            end else if (word == "point" && fields == 3 && points < 16) begin
                if (points > 0 && first <= point_current[points - 1])
                    $fatal(1, "dco: %s has points out of order", path);
                point_current[points] = first;
                point_frequency[points] = second;
                points++;
            end else
                $fatal(1, "dco: %s has a bad line: %s", path, line);
        end
        $fclose(channel);
        if (bits != 7 || points < 2)
            $fatal(1, "dco: %s needs seven bits and two points or more", path);
    endtask

    function automatic real current(input logic [6:0] value);
        real sum;
        sum = offset;
        for (int k = 0; k < 7; k++)
            if (value[k])
                sum += bit_current[k];
        return sum;
    endfunction

    // linear between points, and along the end segments outside them
    function automatic real frequency(input logic [6:0] value);
        real amps;
        int  j;
        amps = current(value);
        j = 0;
        while (j < points - 2 && amps > point_current[j + 1])
            j++;
        return point_frequency[j] + (amps - point_current[j])
            * (point_frequency[j + 1] - point_frequency[j]) / (point_current[j + 1] - point_current[j]);
    endfunction

    // DIV toggles every 8 LO cycles. PD forces it low, and halt freezes it where it is.
    real phase;
    real remaining;
    bit  woken;
    bit  interrupted;
    int  pd_rises = 0;
    int  mark;

    initial begin
        div = 1'b0;
        phase = start_phase;
        woken = 1'b0;
        forever begin
            wait (points > 0 && !pd && !halt);
            if (!woken) begin
                mark = pd_rises;
                #(wake_ns);
                if (pd_rises == mark) begin
                    woken = 1'b1;
                    phase = start_phase;
                end
                continue;
            end
            remaining = (1.0 - phase) * 8.0e9 / frequency(code);
            interrupted = 1'b0;
            fork
                #(remaining);
                begin
                    @(posedge pd or posedge halt);
                    interrupted = 1'b1;
                end
            join_any
            disable fork;
            phase = 0.0;
            if (interrupted) begin
                if (pd) begin
                    div = 1'b0;
                    woken = 1'b0;
                end
            end else
                div = ~div;
        end
    end

    // PD that rises while the loop waits for a release still forces DIV low
    always @(posedge pd) begin
        div = 1'b0;
        woken = 1'b0;
        pd_rises++;
    end

endmodule
