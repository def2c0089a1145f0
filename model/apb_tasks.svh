    task automatic apb_write(logic [7:0] address, logic [31:0] value);
        @(posedge pclk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= address;
        pwdata <= value;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    task automatic apb_read(logic [7:0] address, output logic [31:0] value);
        @(posedge pclk);
        psel <= 1'b1;
        pwrite <= 1'b0;
        paddr <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        value = prdata;
        assert (!pslverr) else $error("apb: read of %h answered with an error", address);
        psel <= 1'b0;
        penable <= 1'b0;
    endtask
