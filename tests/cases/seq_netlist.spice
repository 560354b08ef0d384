* no cells: the sequencer alone
