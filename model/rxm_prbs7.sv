// rxm_prbs7: the far-end driver's data, PRBS7 (x^7 + x^6 + 1), Fibonacci form, fixed seed 0x7F:
// the same generator as the transistor lane bench's stimulus. Symbol s = +1 for a 1, -1 for a 0.
package rxm_prbs7;

  localparam int PERIOD = 127;
  bit seq_[PERIOD];
  bit made_ = 0;

  function automatic void make();
    logic [6:0] state = 7'h7F;
    for (int k = 0; k < PERIOD; k++) begin
      bit nb = state[6] ^ state[5];
      state = {state[5:0], nb};
      seq_[k] = nb;
    end
    made_ = 1;
  endfunction

  // bit n of the stream (n may be negative: the stream is periodic)
  function automatic bit b(int n);
    int k = n % PERIOD;
    if (!made_) make();
    if (k < 0) k += PERIOD;
    return seq_[k];
  endfunction

  function automatic real sym(int n);
    return b(n) ? 1.0 : -1.0;
  endfunction

endpackage
