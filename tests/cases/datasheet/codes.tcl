# BAND and FINE that tune_core picks on the whole core, as {N band fine ...}
set codes {
    typ  {12 23 527 6 9 385}
    slow {12 28 664 6 12 440}
    fast {12 18 389 6 5 496}
}
