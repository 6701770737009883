`timescale 1ns/1ps
// ----------------------------------------------------------------
// duira_channel_view_tb.sv  sweep of the behavioural view
// ----------------------------------------------------------------

module duira_channel_view_tb;

  real        vdd = 1.8, vss = 0.0, vrefh = 1.3, vrefl = 0.8, vrx = 1.05, vmid = 0.9;
  real        elec_mid, elec_low;
  logic [6:0] code;
  logic       short, en;

  // electrode at the model's level and at 0.6 V
  duira_channel mid (.VDD(vdd), .VSS(vss), .VREFH(vrefh), .VREFL(vrefl), .VRX(vrx), .VMID(vmid),
                     .ELEC(elec_mid), .C6(code[6]), .C5(code[5]), .C4(code[4]), .C3(code[3]),
                     .C2(code[2]), .C1(code[1]), .C0(code[0]), .SHORT(short), .EN(en));
  duira_channel #(.VE(0.6)) low (.VDD(vdd), .VSS(vss), .VREFH(vrefh), .VREFL(vrefl), .VRX(vrx), .VMID(vmid),
                     .ELEC(elec_low), .C6(code[6]), .C5(code[5]), .C4(code[4]), .C3(code[3]),
                     .C2(code[2]), .C1(code[1]), .C0(code[0]), .SHORT(short), .EN(en));

  task automatic show(input string mode);
    #10 $display("%s %0d %.17g %.17g", mode, code, elec_mid, elec_low);
  endtask

  initial begin
    en    = 1'b1;
    short = 1'b0;
    for (int value = 0; value < 128; value++) begin
      code = value[6:0];
      show("active");
    end

    // standby, then the short in standby and while driving
    code = 7'd127;
    en   = 1'b0;
    show("standby");
    short = 1'b1;
    show("short");
    en   = 1'b1;
    code = 7'd64;
    show("short_active");
    $finish;
  end

endmodule
