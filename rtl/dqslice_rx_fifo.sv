// Byte FIFO from deser's rclk, written on its falling edge, to the 250 MHz load clock.
module dqslice_rx_fifo (
  input  logic       rclk,
  input  logic       rst_n,
  input  logic [7:0] rx_d,
  input  logic [7:0] rx_e,
  input  logic       rx_tog,
  input  logic       clk250,
  input  logic       rst250_n,
  output logic       byte_valid,
  output logic [7:0] byte_d,
  output logic [7:0] byte_e,
  output logic       writing
);

  `include "dqslice_params.svh"

  localparam int ABITS = $clog2(FIFO_DEPTH);

  function automatic logic [ABITS:0] to_gray(input logic [ABITS:0] value);
    return value ^ (value >> 1);
  endfunction

  // RCLK DOMAIN
  // deser's outputs change 0.30 to 0.55 ns after rclk rises, and the last byte of a burst comes
  // with the last rise, so the falling edge takes every byte. These flops reset asynchronously
  // because rclk is stopped while rst_n is low.
  logic [15:0]    mem [FIFO_DEPTH];
  logic [ABITS:0] write_bin;
  logic [ABITS:0] write_gray;
  logic           tog_last;
  logic           tog_known;
  logic           fresh;

  assign fresh = !tog_known || (rx_tog != tog_last);

  always_ff @(negedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < FIFO_DEPTH; i++) mem[i] <= '0;
      write_bin  <= '0;
      write_gray <= '0;
      tog_last   <= 1'b0;
      tog_known  <= 1'b0;
    end else if (fresh) begin
      mem[write_bin[ABITS-1:0]] <= {rx_e, rx_d};
      write_bin  <= write_bin + 1'b1;
      write_gray <= to_gray(write_bin + 1'b1);
      tog_last   <= rx_tog;
      tog_known  <= 1'b1;
    end
  end

  // LOAD CLOCK DOMAIN
  logic [ABITS:0] write_gray_sync;
  logic [ABITS:0] write_gray_last;
  logic [ABITS:0] read_bin;

  dqslice_sync #(.WIDTH(ABITS + 1)) u_write_sync (
    .clk   (clk250),
    .rst_n (rst250_n),
    .d     (write_gray),
    .q     (write_gray_sync)
  );

  // the write pointer moved through the same two flops as the detectors, so a detector state
  // seen now was taken while rclk still ran
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) write_gray_last <= '0;
    else           write_gray_last <= write_gray_sync;
  end

  assign writing = (write_gray_sync != write_gray_last);

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      read_bin   <= '0;
      byte_valid <= 1'b0;
      byte_d     <= '0;
      byte_e     <= '0;
    end else if (to_gray(read_bin) != write_gray_sync) begin
      read_bin   <= read_bin + 1'b1;
      byte_valid <= 1'b1;
      {byte_e, byte_d} <= mem[read_bin[ABITS-1:0]];
    end else begin
      byte_valid <= 1'b0;
    end
  end

endmodule
