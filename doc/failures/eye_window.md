# Eye width cut by the sampling phase

The first lane run at typical (`signoff sim signoff/kamrail.toml lane --corner tt`, schematic) read an eye width of 0.75 UI, while its eye plot showed a crossing spread of only a few tens of ps. The alignment picks the sampling time with the largest smallest |v|, and with the post-cursor tap the waveform peaks late in the bit, so that time sat about 0.3 UI ahead of the next crossing. The eye measurement folded one UI of phases centred on it, so the window ran past the next crossing and counted every phase after it as closed. The eye is now read over two UIs around the sampling time, its width is the run of open phases that holds that time, and even/odd is read around the eye's own centre. The same run then reads 0.98 UI at typical. A known-answer test with the sampling time 0.3 UI off the centre, in both directions, keeps the case.
