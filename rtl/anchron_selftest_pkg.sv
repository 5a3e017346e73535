// States of the self-test controller
package anchron_selftest_pkg;

  typedef enum logic [4:0] {
    S_IDLE,
    S_PARK,
    S_CODE,
    S_DISCARD_P0,
    S_COUNT_P0,
    S_CHECK_P0,
    S_DISCARD_P7,
    S_COUNT_P7,
    S_CHECK_P7,
    S_RESTART,
    S_STOP,
    S_RESTORE,
    S_UNPARK,
    S_DIVIDE_P0,
    S_DIVIDE_P7,
    S_DIVIDE_STEP,
    S_ABORT
  } state_t;

endpackage
