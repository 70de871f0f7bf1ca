# Design notes

Each entry is a design failure met while building skimrail, with its cause and the fix taken.
