Design failures
===============

Each entry is a design attempt that did not work, with its cause and the fix that replaced it.

