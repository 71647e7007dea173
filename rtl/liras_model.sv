`timescale 1ns / 1fs

module liras_model #(
    parameter real VLOW_SOURCE_OHMS = 1.0e3
) (
    input  real  vrail,
    input  real  vlow,
    input  logic sample,
    input  logic start,
    output logic won,
    output logic done
);

    // fitted parameters, read from the file named by +liras_fit=FILE
    real csense_f        = -1.0;
    real cdec_f          = -1.0;
    real cp0_f           = 0.0;
    real cp1_f_per_v     = 0.0;
    real cp2_f_per_v2    = 0.0;
    real qref_c          = -1.0;
    real offset_v        = 0.0;
    real round0_s        = 0.0;
    real round1_s_per_v  = 0.0;
    real round2_s_per_v2 = 0.0;
    real won_rise_s      = -1.0;
    real won_fall_s      = -1.0;
    real first_launch_s  = -1.0;
    real chain_min_v     = -1.0;

    real vsense;
    real vsense_launch;
    real vlow_int;
    real deficit;
    real updated_at;

    function automatic real cp(input real v);
        return cp0_f + cp1_f_per_v * v + cp2_f_per_v2 * v * v;
    endfunction

    function automatic real k(input real v);
        return cp(v) / (csense_f + cp(v));
    endfunction

    function automatic real t_round(input real v);
        return round0_s + round1_s_per_v * v + round2_s_per_v2 * v * v;
    endfunction

    // The reference chain's charge leaves a deficit on Cdec that the bench's
    // source refills through its resistance between launches.
    task automatic settle_reference;
        if (cdec_f > 0.0)
            deficit    = deficit * $exp(-($realtime * 1.0e-9 - updated_at) / (VLOW_SOURCE_OHMS * cdec_f));
        updated_at = $realtime * 1.0e-9;
        vlow_int   = vlow - deficit;
    endtask

    task automatic read_fit;
        string  path;
        integer file;
        integer status;
        integer missing;
        logic [13:0] seen;
        reg [8*32:1] name;
        reg [8*256:1] rest;
        real value;

        if (!$value$plusargs("liras_fit=%s", path))
            $fatal(1, "liras_model: no fit file, give +liras_fit=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "liras_model: cannot open the fit file %0s", path);

        seen = '0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", name);
            if (status == 1 && name == "#")
                status = $fgets(rest, file);
            else if (status == 1) begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "liras_model: %0s has no value in %0s", name, path);
                case (name)
                    "csense_f":        begin csense_f = value; seen[0] = 1'b1; end
                    "cdec_f":          begin cdec_f = value; seen[1] = 1'b1; end
                    "cp0_f":           begin cp0_f = value; seen[2] = 1'b1; end
                    "cp1_f_per_v":     begin cp1_f_per_v = value; seen[3] = 1'b1; end
                    "cp2_f_per_v2":    begin cp2_f_per_v2 = value; seen[4] = 1'b1; end
                    "qref_c":          begin qref_c = value; seen[5] = 1'b1; end
                    "offset_v":        begin offset_v = value; seen[6] = 1'b1; end
                    "round0_s":        begin round0_s = value; seen[7] = 1'b1; end
                    "round1_s_per_v":  begin round1_s_per_v = value; seen[8] = 1'b1; end
                    "round2_s_per_v2": begin round2_s_per_v2 = value; seen[9] = 1'b1; end
                    "won_rise_s":      begin won_rise_s = value; seen[10] = 1'b1; end
                    "won_fall_s":      begin won_fall_s = value; seen[11] = 1'b1; end
                    "first_launch_s":  begin first_launch_s = value; seen[12] = 1'b1; end
                    "chain_min_v":     begin chain_min_v = value; seen[13] = 1'b1; end
                    default: $fatal(1, "liras_model: unknown parameter %0s in %0s", name, path);
                endcase
            end
        end
        $fclose(file);

        // coefficients may be negative, the rest must be positive
        missing = !(&seen);
        if (csense_f <= 0.0 || cdec_f <= 0.0 || qref_c <= 0.0 || won_rise_s <= 0.0) missing = 1;
        if (won_fall_s <= won_rise_s || first_launch_s <= 0.0 || chain_min_v <= 0.0) missing = 1;
        if (cp(0.7) <= 0.0 || cp(1.32) <= 0.0 || t_round(0.7) <= won_rise_s || t_round(1.32) <= won_rise_s)
            missing = 1;
        if (won_fall_s - won_rise_s >= t_round(0.7) || won_fall_s - won_rise_s >= t_round(1.32))
            missing = 1;
        if (missing)
            $fatal(1, "liras_model: %0s lacks a parameter or holds one out of range", path);
    endtask

    initial begin
        won        = 1'b0;
        done       = 1'b0;
        vsense     = 0.0;
        deficit    = 0.0;
        updated_at = 0.0;
        read_fit();
        vlow_int = vlow;
    end

    // sampling switch
    always @(sample or vrail)
        if (sample)
            vsense = vrail;

    always @(vlow)
        settle_reference();

    // One launch a round. The sense chain wins while vsense stays above
    // vlow_int by the offset, and either chain delivers no edge from a supply
    // below chain_min_v. With the rail that low the launch is unpowered, so
    // both stage-1 PMOS conduct and only the reference can request.
    always @(posedge start) begin : conversion
        real    round_delay;
        logic   sense_edge;
        logic   sense_wins;
        logic   reference_edge;
        logic   launched;

        #(first_launch_s * 1.0e9);
        launched = vrail >= chain_min_v;

        while (start) begin
            settle_reference();
            vsense_launch  = vsense;
            sense_edge     = launched && vsense >= chain_min_v;
            reference_edge = vlow_int >= chain_min_v;
            sense_wins     = sense_edge && (!reference_edge || vsense > vlow_int + offset_v);
            round_delay    = t_round(vsense);

            // both chains switch every round, whichever wins
            deficit = deficit + qref_c / cdec_f;
            if (sense_edge)
                vsense = vsense * (1.0 - k(vsense));

            if (sense_wins) begin
                #(won_rise_s * 1.0e9) won = 1'b1;

                // clk falls only after both requests, so a missing reference
                // edge stalls the ring with won high
                wait (reference_edge);
                won <= #((won_fall_s - won_rise_s) * 1.0e9) 1'b0;
                #((round_delay - won_rise_s) * 1.0e9);
            end else begin
                if (reference_edge)
                    #(won_rise_s * 1.0e9) done = 1'b1;
                wait (!start);
            end
        end
    end

    always @(negedge start) begin
        disable conversion;
        won  = 1'b0;
        done = 1'b0;
    end

endmodule
