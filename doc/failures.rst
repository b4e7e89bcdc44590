Design failures
===============

Each entry gives what was seen, why, and what was changed. The newest is
last.
