* Trafold trim words
* Mid-code words: the trim search that will write this file is not built yet, so every corner runs at 8 and 8.
.param trim_offset_word=8
.param trim_gain_word=8
