// Stimulus and reference codes of a decimator testbench

    // Read the bits and the reference codes named by +bits and +expected
    task automatic read_stimulus();
        int handle;
        int value;
        int code;
        handle = $fopen(bits_file, "r");
        if (handle == 0) begin
            $display("error: cannot open %s", bits_file);
            $finish;
        end
        while (clocks < MAX_CLOCKS && $fscanf(handle, "%d", value) == 1) begin
            clocks = clocks + 1;
            bits[clocks] = value[0];
        end
        $fclose(handle);

        handle = $fopen(expected_file, "r");
        if (handle == 0) begin
            $display("error: cannot open %s", expected_file);
            $finish;
        end
        while (expected_count < MAX_CODES && $fscanf(handle, "%d %d", value, code) == 2) begin
            expected_clock[expected_count] = value;
            expected_code[expected_count] = code;
            expected_count = expected_count + 1;
        end
        $fclose(handle);

        if (expected_count == 0 || expected_clock[expected_count - 1] + 2 > clocks) begin
            $display("error: %0d bits do not cover %0d reference codes", clocks, expected_count);
            $finish;
        end
    endtask
