# Design failures

Each note gives what failed, its cause and the fix.

