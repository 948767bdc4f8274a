# meret-shunt: design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that made them.

