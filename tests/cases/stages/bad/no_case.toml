# comments and no case at all
# corner = "tt"
