// ----------------------------------------------------------------------------
// tobra_drive.v    black box of the buffer macro
// ----------------------------------------------------------------------------

// The ports follow the LEF pins one for one, so the trim code is seven scalar
// pins (trim6 is its top bit) rather than a bus. vin and vout are analog and
// must be connected only to analog nets of the chip.
(* blackbox *)
module tobra_drive (
    inout  wire vdd,
    inout  wire vss,
    input  wire vin,
    output wire vout,
    input  wire en,
    input  wire light,
    input  wire clk,
    output wire ready,
    input  wire trim6,
    input  wire trim5,
    input  wire trim4,
    input  wire trim3,
    input  wire trim2,
    input  wire trim1,
    input  wire trim0
);
endmodule
