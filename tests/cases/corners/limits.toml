# hand-made limits for the corners tests
kind = "cells"

[[spec]]
name   = "ned_egal_and2"
figure = "egal_and2.ned_pct"
max    = 10

[[spec]]
name   = "errors_egal_and2"
figure = "egal_and2.output_errors"
max    = 0

[[spec]]
name   = "ned_egal_buf"
figure = "egal_buf.ned_pct"
max    = 8
