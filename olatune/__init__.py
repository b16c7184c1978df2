"""Olatune's Python tools: the THD extractor (`olatune.thd`) and the trim search's pick
(`olatune.trim`). numpy and scipy only."""
