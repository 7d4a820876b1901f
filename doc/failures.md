# Design failures

Each entry is a failure met while building JORIM, with its cause and the fix that was taken. Figures name the run that showed them.
