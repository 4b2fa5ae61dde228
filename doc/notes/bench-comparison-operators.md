# Comparisons in .control

The first lvl run printed "No such file or directory" and no up_ok or dn_ok. In a `let` line of .control, `<` and `>` are taken as redirection, so `(a > b)` wrote to a file and left the vector undefined.

Comparisons in the decks use `gt`, `lt`, `ge` and `le`.
