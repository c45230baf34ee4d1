#!/bin/sh
# ==============================================================================
# signoff_stub.sh   Stand-in of the sign-off command for make-level tests
# ==============================================================================

echo "signoff stub: $*"
echo "PASS  lock         3 of 3 items passed, 0 s"
echo "SIGNOFF OPEN downconverter (not signed off): stub"
