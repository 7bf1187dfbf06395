// ----------------------------------------------------------------------------
// tobra_seq.sv    wake-up sequencer of the buffer macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tobra_seq #(
    // Phase lengths in 62.5 ns clock cycles
    // DRIVE holds G through the output's slew to 1.3 V at ss_cold, which ends
    // about 0.55 us into the phase, and lets G recover from the swing of A.
    parameter int BIAS_CYCLES   = 6,
    parameter int DRIVE_CYCLES  = 12,
    parameter int COUPLE_CYCLES = 6
) (
    input  logic clk,
    input  logic en,
    input  logic light,
    output logic bias_en,
    output logic pre,
    output logic out_en,
    output logic light_en,
    output logic ready
);

    // Gray-coded phases, so every decoded output changes with one state bit
    typedef enum logic [1:0] {
        BIAS   = 2'b00,
        DRIVE  = 2'b01,
        COUPLE = 2'b11,
        READY  = 2'b10
    } phase_t;

    localparam int LONGEST = (BIAS_CYCLES > DRIVE_CYCLES)
                           ? ((BIAS_CYCLES > COUPLE_CYCLES) ? BIAS_CYCLES : COUPLE_CYCLES)
                           : ((DRIVE_CYCLES > COUPLE_CYCLES) ? DRIVE_CYCLES : COUPLE_CYCLES);
    localparam int COUNT_BITS = (LONGEST > 2) ? $clog2(LONGEST) : 1;

    logic                  gated_clk;
    logic                  clock_open;
    logic                  clear;
    logic [1:0]            sync;
    logic                  running;
    logic                  light_taken;
    phase_t                phase;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] last;
    logic                  bias_en_logic;
    logic                  pre_logic;
    logic                  out_en_logic;
    logic                  light_en_logic;
    logic                  ready_logic;

    // Clock gate
    // The clock runs only while en is high and the phase is short of READY,
    // so nothing toggles in power-down or beside the sampled output. The
    // gate's latch is shut while clk is high, so the edge that enters READY
    // passes whole and the next one is held off. en low reopens it through
    // the clear.
    assign clock_open = en & (phase != READY);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK (gated_clk),
        .GATE (clock_open),
        .CLK  (clk)
    );

    // Clear from its own net
    // Icarus sets an input to 0 before the first event control waits, so an edge
    // on en itself at time 0 is lost; the inverted net still carries it.
    assign clear = ~en;

    // Enable synchroniser
    always_ff @(posedge gated_clk or posedge clear) begin
        if (clear)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign running = sync[1];

    // Range latch
    // light is taken on the gated clock while en is still being synchronised,
    // six cycles before out_en rises, and held until en falls. A latch clocked
    // by en itself would race its own clear at every wake-up.
    always_ff @(posedge gated_clk or posedge clear) begin
        if (clear)
            light_taken <= 1'b0;
        else if (!running)
            light_taken <= light;
    end

    // Phase counter
    always_comb begin
        case (phase)
            BIAS:    last = COUNT_BITS'(BIAS_CYCLES - 1);
            DRIVE:   last = COUNT_BITS'(DRIVE_CYCLES - 1);
            COUPLE:  last = COUNT_BITS'(COUPLE_CYCLES - 1);
            default: last = '0;
        endcase
    end

    always_ff @(posedge gated_clk or posedge clear) begin
        if (clear) begin
            phase <= BIAS;
            count <= '0;
        end else if (running && phase != READY) begin
            if (count == last) begin
                count <= '0;
                case (phase)
                    BIAS:    phase <= DRIVE;
                    DRIVE:   phase <= COUPLE;
                    default: phase <= READY;
                endcase
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // Analog controls
    // Each one is also gated by the raw en, so power-down needs no clock edge.
    assign bias_en_logic  = en & running;
    assign pre_logic      = ~en | ~running | ~phase[1];
    assign out_en_logic   = en & running & (phase != BIAS);
    assign light_en_logic = en & light_taken;
    assign ready_logic    = en & running & (phase == READY);

    // Control buffers
    // Kit cells here, so the routed block, the macro's schematic and the
    // d_cosim view share one driver for each control. The flow must neither
    // resize nor replace them.
    sky130_fd_sc_hd__buf_2 bias_en_buffer  (.A (bias_en_logic),  .X (bias_en));
    sky130_fd_sc_hd__buf_2 pre_buffer      (.A (pre_logic),      .X (pre));
    sky130_fd_sc_hd__buf_2 out_en_buffer   (.A (out_en_logic),   .X (out_en));
    sky130_fd_sc_hd__buf_2 light_en_buffer (.A (light_en_logic), .X (light_en));
    sky130_fd_sc_hd__buf_2 ready_buffer    (.A (ready_logic),    .X (ready));

endmodule
