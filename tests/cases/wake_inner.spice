* inner file
rinner a 0 1k
