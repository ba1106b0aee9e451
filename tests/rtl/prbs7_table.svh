// PRBS7 reference table

  // Fill one period of x^7 + x^6 + 1 from the all-ones seed
  bit prbs [127];

  initial begin
    logic [6:0] seed_state;
    seed_state = 7'h7f;
    for (int n = 0; n < 127; n++) begin
      prbs[n]    = seed_state[6] ^ seed_state[5];
      seed_state = {seed_state[5:0], prbs[n]};
    end
  end
