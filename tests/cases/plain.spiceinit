* plain.spiceinit: linear test decks need no kit models or OSDI
