// Sleep and wake sequencer that drives the BUKA header, isolation and ready.

// STATE MACHINE
//
// | State   | sleep | iso | ready | Next, sleep_req = 1 | Next, sleep_req = 0 |
// |---------|-------|-----|-------|---------------------|---------------------|
// | ACTIVE  |   0   |  0  |   1   | ENTER_1             | ACTIVE              |
// | ENTER_1 |   0   |  0  |   0   | ENTER_2             | ACTIVE (cancel)     |
// | ENTER_2 |   0   |  1  |   0   | ASLEEP              | ACTIVE (cancel)     |
// | ASLEEP  |   1   |  1  |   0   | ASLEEP              | WAKE_2              |
// | WAKE_4  |   0   |  1  |   0   | WAKE_3              | WAKE_3              |
// | WAKE_3  |   0   |  1  |   0   | WAKE_2              | WAKE_2              |
// | WAKE_2  |   0   |  1  |   0   | WAKE_1              | WAKE_1              |
// | WAKE_1  |   0   |  1  |   0   | ACTIVE              | ACTIVE              |
//
// WAKE_n is n edges from ACTIVE. Reset enters WAKE_4, so ready rises on the
// fourth edge after rst_n rises, one edge later than after a sleep release.
// Each output is a bit of the state register and comes straight from a flip-flop.

module buka_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep_req,
  output logic sleep,
  output logic iso,
  output logic ready
);

  // Encoding is {waking, count[1:0], sleep, iso, ready}. WAKE_4 and WAKE_3
  // differ in one bit only, so an edge that comes too close to the release
  // of rst_n can only delay the count by one edge, never skip it.
  typedef enum logic [5:0] {
    ACTIVE  = 6'b0_00_001,
    ENTER_1 = 6'b0_00_000,
    ENTER_2 = 6'b0_00_010,
    ASLEEP  = 6'b0_00_110,
    WAKE_4  = 6'b1_11_010,
    WAKE_3  = 6'b1_10_010,
    WAKE_2  = 6'b1_01_010,
    WAKE_1  = 6'b1_00_010
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;

  // NEXT STATE
  always_comb begin
    state_next = ACTIVE;
    case (state)
      ACTIVE:  if (sleep_req) state_next = ENTER_1;
      ENTER_1: if (sleep_req) state_next = ENTER_2;
      ENTER_2: if (sleep_req) state_next = ASLEEP;
      ASLEEP:  if (sleep_req) state_next = ASLEEP;
               else           state_next = WAKE_2;
      WAKE_4:  state_next = WAKE_3;
      WAKE_3:  state_next = WAKE_2;
      WAKE_2:  state_next = WAKE_1;
      WAKE_1:  state_next = ACTIVE;
      default: state_next = WAKE_4;  // unused codes rejoin through the reset wake
    endcase
  end

  // STATE REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= WAKE_4;
    else        state <= state_next;
  end

  assign sleep = state[2];
  assign iso   = state[1];
  assign ready = state[0];

endmodule
