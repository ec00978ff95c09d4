// Drives dll_ctrl from an event file and prints the code after each rising edge of td.
`timescale 1ns / 1ps
module harness;
    logic rst_n = 1'b1, full = 1'b1, td = 1'b0, strobe1 = 1'b0, strobe2 = 1'b0;
    logic below1 = 1'b1, below2 = 1'b1, off1 = 1'b1, off2 = 1'b1;
    logic [6:0] code;
    logic locked;
    integer file, count;
    reg [8*8-1:0] name;
    integer value;

    dll_ctrl dut (.rst_n, .full, .td, .strobe1, .strobe2, .below1, .below2, .off1, .off2, .code, .locked);

    initial begin
        file = $fopen("events.txt", "r");
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d\n", name, value);
            #5;
            case (name)
                "td": begin
                    td = value[0];
                    #1 if (value[0]) $display("code %0d %0d", code, locked);
                end
                "strobe1": begin below1 = value[0]; #1 strobe1 = 1'b1; #1 strobe1 = 1'b0; end
                "strobe2": begin below2 = value[0]; #1 strobe2 = 1'b1; #1 strobe2 = 1'b0; end
                "gate1": begin off1 = 1'b0; #1 off1 = 1'b1; end
                "gate2": begin off2 = 1'b0; #1 off2 = 1'b1; end
                default: $fatal(1, "unknown event");
            endcase
        end
        $finish;
    end
endmodule
