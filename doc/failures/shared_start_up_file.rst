Runs in one folder lost their compatibility mode
================================================

The model bench runs four ngspice decks side by side in its run folder. Its first run at tt
failed on the amplifier deck with "could not find a valid modelname" for the native input
devices of A1 (nfet_05v0_nvt, w 200, nf 20), while the same deck run alone passed.

Each run wrote the folder's .spiceinit again before it started. A run that read the file
while the next one was rewriting it saw it empty, so it ran without ``ngbehavior=hsa``,
scaled w by nf in another way and found no model bin.

The start-up file is now written once, before the first run, and left alone when it
already holds the right lines.
