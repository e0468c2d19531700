# CI time

Run: `.ci/run` · design `01117e7e1e3a` · commit `5a031e9ddd16` · 2026-12-22 06:25 UTC · wall 2368 s, 2 workers on 2 cores

Written by `.ci/run` (`python -m ocfilter.ci_time`): the clock read (`date +%s`) before `make install` and after `make test`; `make test` exited 0; the CI time bound's verdict: met.
