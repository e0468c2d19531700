# CI time

Run: `.ci/run` · design `01117e7e1e3a` · commit `33be776650a5` · 2026-12-22 14:24 UTC · wall 1388 s, 2 workers on 2 cores

Written by `.ci/run` (`python -m ocfilter.ci_time`): the clock read (`date +%s`) before `make install` and after `make test`; `make test` exited 0; the CI time bound's verdict: met.
