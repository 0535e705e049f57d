// params_file: reads the model's parameter file, one entry at a time, for the blocks of the
// model that take their parameters from it. The file: '#' comment lines, then lines
// "name count value ...". After next() returns 1, key, n and vals[0 .. n-1] hold the entry.
`timescale 1ns / 1ps
module params_file;
    string  path, key, rest;
    integer fd = 0, n;
    real    vals [0:8191];

    task open_file(input string name);
        path = name;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "params_file: cannot read %s", path);
    endtask

    // the next entry: ok = 1, or 0 at the end of the file (which it then closes)
    task next(output integer ok);
        integer code, k;
        real x;
        ok = 0;
        forever begin
            code = $fscanf(fd, " %s", key);
            if (code != 1) begin
                $fclose(fd);
                return;
            end
            if (key.substr(0, 0) != "#") break;
            code = $fgets(rest, fd);
        end
        code = $fscanf(fd, " %d", n);
        if (code != 1 || n < 1 || n > 8192) $fatal(1, "params_file: %s: bad count after %s", path, key);
        for (k = 0; k < n; k = k + 1) begin
            code = $fscanf(fd, " %f", x);
            if (code != 1) $fatal(1, "params_file: %s: unreadable value %0d of %s", path, k, key);
            vals[k] = x;
        end
        ok = 1;
    endtask
endmodule
