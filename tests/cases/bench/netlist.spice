* the leaves, as signoff writes them (a stand-in for the deck's include line)
