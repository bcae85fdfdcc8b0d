# A reduced cell list for the worker-restart test (tests/unit/test_app_restart.cpp).
cells = ["sky130_fd_sc_hd__dlxtp_1"]
