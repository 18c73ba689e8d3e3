* tune_no_tx: the deck has no tx node, so the figures must not be printed as numbers
Vother other 0 0
